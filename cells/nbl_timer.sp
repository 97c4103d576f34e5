* ----------------------------------------------------------------------
*  nbl_timer.sp    Negative bit-line kick timer, on VDDP
* ----------------------------------------------------------------------
* A replica bit-line with the same load as a real one (15 bitcells' pass-gate
* junctions, the extracted wire and the periphery drains) is discharged by a replica
* of the write path (pull-down plus footer) while a replica cell pull-up fights it,
* as the selected cell does on the real line (design review R7). A low-threshold
* detector fires KICK when the replica has come down; KICK falls when WLEN falls and
* the replica is precharged again.
.subckt nbl_timer WLEN WR KICK VDDP VSS
XEN  WEN  WLEN WR VDDP VSS sg13g2_and2_2
* replica pull-down and footer, same sizes as wdrv
XNRP RBL WEN RNF VSS sg13_lv_nmos w=2.0u l=0.13u ng=2 ad=0.30p as=0.60p pd=2.6u ps=5.2u
XNRF RNF VDDP VSS VSS sg13_lv_nmos w=4.0u l=0.13u ng=2 ad=0.60p as=1.20p pd=4.6u ps=9.2u
* replica fighting cell: bitcell pull-up and pass-gate sizes, always on while WEN is high
XFPU RFC VSS VDDP VDDP sg13_lv_pmos w=0.15u l=0.18u ng=1 ad=0.045p as=0.045p pd=0.90u ps=0.90u
XFPG RBL WEN RFC VSS sg13_lv_nmos w=0.20u l=0.16u ng=1 ad=0.060p as=0.060p pd=1.00u ps=1.00u
* replica precharge: the real line's pull-up size, on whenever no write is under way
XRPC RBL WEN VDDP VDDP sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.30p as=0.30p pd=2.6u ps=2.6u
* load matching: the equalizer and SA-isolation drains of a real line, held off
XREQ RBL VDDP RD1 VDDP sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XRIS RBL VDDP RD2 VDDP sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.30p as=0.30p pd=2.6u ps=2.6u
XROP RBL VSS  RD3 VSS  sg13_lv_nmos w=2.0u l=0.13u ng=2 ad=0.30p as=0.60p pd=2.6u ps=5.2u
* 15 unselected bitcells on the replica line (the fighting cell is the 16th)
XC0  RBL VDDP VSS VDDP VSS bitcell
XC1  RBL VDDP VSS VDDP VSS bitcell
XC2  RBL VDDP VSS VDDP VSS bitcell
XC3  RBL VDDP VSS VDDP VSS bitcell
XC4  RBL VDDP VSS VDDP VSS bitcell
XC5  RBL VDDP VSS VDDP VSS bitcell
XC6  RBL VDDP VSS VDDP VSS bitcell
XC7  RBL VDDP VSS VDDP VSS bitcell
XC8  RBL VDDP VSS VDDP VSS bitcell
XC9  RBL VDDP VSS VDDP VSS bitcell
XC10 RBL VDDP VSS VDDP VSS bitcell
XC11 RBL VDDP VSS VDDP VSS bitcell
XC12 RBL VDDP VSS VDDP VSS bitcell
XC13 RBL VDDP VSS VDDP VSS bitcell
XC14 RBL VDDP VSS VDDP VSS bitcell
* bit-line wire of the extracted column (BL 8.70 fF)
CWR  RBL VSS 8.7f
* detector: weak PMOS, strong NMOS, trips near 0.3 VDDP, so KICK waits for the floor
XDP  DET RBL VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.09p as=0.09p pd=1.2u ps=1.2u
XDN  DET RBL VSS  VSS  sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.36p as=0.36p pd=3.0u ps=3.0u
* KICK drives 16 wdrv inverters plus the wire: kit buffer
XBK  KICK DET VDDP VSS sg13g2_buf_4
.ends nbl_timer
