* ----------------------------------------------------------------------
*  qlatch.sp     Output latch with isolation, on VDD
* ----------------------------------------------------------------------
* SO low = read data 0, SO_N low = read data 1; both sit high while SAE is low.
.subckt qlatch SO SO_N ISO Q VDD VSS
* The read drives the storage node QIB directly, up through SO and down through SO_N's
* inverse, so Q follows SO in two stages and SO_N in three. A gate-level SR latch took
* four and five.
* ISO holds every gate here whose input comes from VDDP, since SO and SO_N pass through
* mid-rail for microseconds as VDDP decays in power-down: SO_N reaches QIB only through
* a NOR2 with ISO (S held low), SO only through XPS under XPI.
* nor2_1: an inv_1's load on SO_N; B (SO_N) drives the PMOS next to S
XIS  S    ISO  SO_N VDD VSS sg13g2_nor2_1

* set QIB (data 0): 2.0 um against the keeper's 0.15/1.0, also at fs
XPI  NU   ISO  VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=2 ad=0.30p as=0.60p pd=2.6u ps=5.2u
XPS  QIB  SO   NU  VDD sg13_lv_pmos w=2.0u l=0.13u ng=2 ad=0.30p as=0.60p pd=2.6u ps=5.2u

* clear QIB (data 1): S is low under ISO, so the stack needs no isolation device, and
* one 1.0 um device makes up for the NOR2's series PMOS in S's rise
XNS  QIB  S    VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 ad=0.30p as=0.30p pd=2.6u ps=2.6u

* keeper: holds QIB between reads and through sleep, when ISO cuts both stacks off
* while SO and SO_N collapse with VDDP
XKI  QI   QIB  VDD VSS sg13g2_inv_1
XKP  QIB  QI   VDD VDD sg13_lv_pmos w=0.15u l=1.0u ng=1 ad=0.05p as=0.05p pd=0.96u ps=0.96u
XKN  QIB  QI   VSS VSS sg13_lv_nmos w=0.15u l=1.0u ng=1 ad=0.05p as=0.05p pd=0.96u ps=0.96u

* output stage: the pin load never touches the storage node
XOUT Q    QIB  VDD VSS sg13g2_inv_2
.ends qlatch
