* senseamp: latch-type sense amplifier with bit-line isolation, on VDDP.
* Ports BL BLB SAE SO SO_N VDDP VSS.
* SAE low: isolation PMOS on, sense nodes S/SB follow the bit-lines, tail off.
* SAE high: isolation off, tail on, the cross-coupled pair regenerates.
* SO/SO_N come from NAND gates with SAE, so both sit high while SAE is low and never
* hang on the bit-lines (design review watch item). SO low = BL lower = data 0.
.subckt senseamp BL BLB SAE SO SO_N VDDP VSS
* isolation: 1.0/0.13 passes the split to S/SB in a few ps while SAE is low
XISL S  SAE BL  VDDP sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.30p as=0.30p pd=2.6u ps=2.6u
XISR SB SAE BLB VDDP sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.30p as=0.30p pd=2.6u ps=2.6u
* cross-coupled NMOS: 1.0 x 0.2 um sets the offset, sigma = 3.9 mV um / sqrt(0.2 um2) = 8.7 mV,
* 6 sigma = 52 mV under the 120 mV split budget (sizing/size_senseamp.py)
XNL S  SB T VSS sg13_lv_nmos w=1.0u l=0.2u ng=1 ad=0.30p as=0.30p pd=2.6u ps=2.6u
XNR SB S  T VSS sg13_lv_nmos w=1.0u l=0.2u ng=1 ad=0.30p as=0.30p pd=2.6u ps=2.6u
* cross-coupled PMOS: half the NMOS strength, restores the high side to VDDP
XPL S  SB VDDP VDDP sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XPR SB S  VDDP VDDP sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
* tail: 2.0/0.13, resolves 120 mV in about 0.1 ns at typ on the sense-node load
XNT T SAE VSS VSS sg13_lv_nmos w=2.0u l=0.13u ng=2 ad=0.30p as=0.60p pd=2.6u ps=5.2u
* ---- detectors ----
* SX = NOR(S, SAEB): a series PMOS pair against a single NMOS trips near 0.4 VDDP, so it
* flips only when a sense node has really fallen, not on the common-mode dip at SAE (to
* about 0.7 VDDP at slow). While SAE is low the SAEB NMOS holds SX at 0 and the SAEB PMOS
* cuts the pull-up, so a sense node that follows its bit-line down in a write burns no
* crowbar current. The first cut footed only the NMOS by SAE, and SX then floated high
* after a write on its side, so the next read of the other data reset Q before setting
* it (0.5 ns late at slow).
XSEB SAEB SAE VDDP VSS sg13g2_inv_1
XDHL DHL SAEB VDDP VDDP sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.30p as=0.30p pd=2.6u ps=2.6u
XDPL SX  S    DHL  VDDP sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.24p as=0.24p pd=2.2u ps=2.2u
XDNL SX  S    VSS  VSS  sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.24p as=0.24p pd=2.2u ps=2.2u
XDRL SX  SAEB VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
XDHR DHR SAEB VDDP VDDP sg13_lv_pmos w=1.0u l=0.13u ng=1 ad=0.30p as=0.30p pd=2.6u ps=2.6u
XDPR SXB SB   DHR  VDDP sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.24p as=0.24p pd=2.2u ps=2.2u
XDNR SXB SB   VSS  VSS  sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.24p as=0.24p pd=2.2u ps=2.2u
XDRR SXB SAEB VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
* output gates: SO = NAND(SAE, SX), SO_N = NAND(SAE, SXB); kit cells drive the qlatch input
XGO  SO   SAE SX  VDDP VSS sg13g2_nand2_1
XGON SO_N SAE SXB VDDP VSS sg13g2_nand2_1
.ends senseamp
