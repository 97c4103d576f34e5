* Test stand-in for the bitcell (not a circuit), used by tests/test_snm.py to check the
* write-trip extraction of benches/write_margin.sp. Q and QB are ideal functions of BL:
* a smooth step of 5 mV width at BL = vtrip, so the known answer is WTP = vtrip.
* pol = 1 stores Q = 1 while BL is above vtrip; pol = -1 starts at Q = 0 (must fail).
* The deck that includes this file sets .param vtrip and pol.
.subckt bitcell BL BLB WL VDD VSS
BQ  Q  VSS V = V(VDD) * (0.5 + 0.5 * pol * tanh((V(BL) - vtrip) / 0.005))
BQB QB VSS V = V(VDD) - V(Q)
.ends bitcell
