* ----------------------------------------------------------------------
*  wctl.sp       Write-driver window gating, on VDDP
* ----------------------------------------------------------------------
* The write drivers see WLEN and WLOFF only in a write: WWLEN = WLEN and WR, WWLOFF =
* WLOFF or not WR. In a read their window and footer latch then hold still.
.subckt wctl WLEN WLOFF WR WWLEN WWLOFF VDDP VSS
* Each line carries 16 drivers' gates and the run across the columns (WWLEN about 60,
* WWLOFF about 80 fF), so an inv_4 drives it. A single and2_2 or nand2b_2 took 0.4 and
* 0.8 ns at typ, and the footer latch, held while WWLOFF was still high, kicked late.
XWEN WENN   WLEN  WR VDDP VSS sg13g2_nand2_1
XWEI WWLEN  WENN     VDDP VSS sg13g2_inv_4
XWON WOFFN  WLOFF WR VDDP VSS sg13g2_nor2b_1
XWOI WWLOFF WOFFN    VDDP VSS sg13g2_inv_4
.ends wctl
