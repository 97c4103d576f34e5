"""sevnblram sizing: device tables from ngspice sweeps and the per-block sizing scripts."""
