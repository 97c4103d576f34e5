* ----------------------------------------------------------------------
*  senseamp.sp   Latch sense amplifier with isolation, on VDDP
* ----------------------------------------------------------------------
* SO and SO_N come from NAND gates with SAE, so both sit high while SAE is low and
* never hang on the bit-lines. SO low = BL lower = data 0.
.subckt senseamp BL BLB SAE SO SO_N VDDP VSS
* isolation: 1.0/0.13 passes the split to S/SB in a few ps while SAE is low
XISL S  SAE BL  VDDP sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.19p as=0.34p pd=1.38u ps=2.68u
XISR SB SAE BLB VDDP sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.19p as=0.34p pd=1.38u ps=2.68u
* cross-coupled NMOS: 1.0 x 0.2 um sets the offset. The pair's sigma is sqrt(2) x 3.9 mV um
* / sqrt(0.2 um2) = 12.3 mV; the sense_margin bench measures 14.6 mV at slow with both pairs
* and the isolation devices (300 samples, extracted), so 6 sigma = 87 mV under 120 mV
* Both pairs are drawn as two fingers a device, interdigitated ABBA with a dummy at each
* end; the dummies have gate, drain and source on the end net, so LVS drops them and
* they stay out of this netlist.
XNL S  SB T VSS sg13_lv_nmos w=1.0u l=0.2u ng=2 ad=0.19p as=0.19p pd=1.76u ps=1.76u
XNR SB S  T VSS sg13_lv_nmos w=1.0u l=0.2u ng=2 ad=0.19p as=0.19p pd=1.76u ps=1.76u
* cross-coupled PMOS: half the NMOS strength, restores the high side to VDDP
XPL S  SB VDDP VDDP sg13_lv_pmos w=0.5u l=0.13u ng=2 ad=0.125p as=0.125p pd=1.48u ps=1.48u
XPR SB S  VDDP VDDP sg13_lv_pmos w=0.5u l=0.13u ng=2 ad=0.125p as=0.125p pd=1.48u ps=1.48u
* tail: 2.0/0.13, resolves 120 mV in about 0.1 ns at typ on the sense-node load
XNT T SAE VSS VSS sg13_lv_nmos w=2.0u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
* low-threshold detectors (weak PMOS, strong NMOS): DC trip 0.40 to 0.49 VDDP over the
* corners, under the common-mode dip at SAE. Their PMOS take their source from SAE, so
* while SAE is low a sense node that follows its bit-line down to |Vtp| in a write draws
* no crowbar current, and the unfooted NMOS empty SX and SXB once S and SB are
* precharged. Every SAE rise then finds both detectors low, so no stale SX can pull the
* winning side's NAND down. The gates are unchanged, so S and SB keep their load; kit
* or2_1 gates on S and an inverted SAE would trip at 0.46 to 0.53 VDDP.
XDPL SX  S  SAE VDDP sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.057p pd=1.28u ps=0.68u
XDNL SX  S  VSS VSS  sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XDPR SXB SB SAE VDDP sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.057p pd=1.28u ps=0.68u
XDNR SXB SB VSS VSS  sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
* output gates: SO = NAND(SAE, SX), SO_N = NAND(SAE, SXB); kit cells drive the qlatch input
XGO  SO   SAE SX  VDDP VSS sg13g2_nand2_1
XGON SO_N SAE SXB VDDP VSS sg13g2_nand2_1
.ends senseamp
