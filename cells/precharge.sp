* ----------------------------------------------------------------------
*  precharge.sp  Bit-line precharge and equalizer, on VDDP
* ----------------------------------------------------------------------
* PCH_N low = precharge on.
.subckt precharge BL BLB PCH_N VDDP
* pull-ups: 1.0/0.13 gives about 1.5 kohm at slow, tau = 15 ps on 10 fF with room for the
* wdrv pull-down's drain and the SA isolation load (sizing/size_precharge.py)
XPBL  BL  PCH_N VDDP VDDP sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.1525p as=0.34p pd=1.38u ps=2.68u
XPBLB BLB PCH_N VDDP VDDP sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.1525p as=0.34p pd=1.38u ps=2.68u
* equalizer: half the pull-up, only has to null the residual split between the two lines
XPEQ  BL  PCH_N BLB  VDDP sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.1525p as=0.1525p pd=1.38u ps=1.38u
.ends precharge
