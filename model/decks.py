# ----------------------------------------------------------------------
#  decks.py       ngspice decks of the model's block runs
# ----------------------------------------------------------------------
import numpy as np

ROWS = 16
COLUMNS = 16

# instances a distribution deck draws, each its own mismatch sample
CELLS = 64

# sense amplifier input splits for the t_SA fit, in volts
SPLITS = np.geomspace(0.03, 0.48, 16)

# amplifiers whose Q carries the pin load (a flop's D pin) for t_out
LOADED = (3, 7, 11, 15)


def _head(title, header, netlist, extra=()):
    return (f"{title}\n"
            f".include {header}\n"
            f".include {netlist}\n"
            + "".join(f".include {path}\n" for path in extra))


# 1 pS from every node to ground, as in the macro bench: without it the read path's
# operating point went to NaN at every node (column read at sf, sample 1) and gmin and
# source stepping both failed. No deck that measures leakage takes it.
READ_PATH_OPTIONS = "reltol=1e-4 rshunt=1e12"


def _control(body, options="reltol=1e-4"):
    return (f".option {options}\n"
            ".control\n"
            "set num_threads=1\n"
            "set wr_singlescale\n"
            "set wr_vecnames=false\n"
            f"{body}"
            "quit 0\n"
            ".endc\n"
            ".end\n")


# ----------------------------------------------------------------------
#  Read path: supplies, decoder and timer, as the read benches drive them
# ----------------------------------------------------------------------
def _read_path(loads):
    """Supply, header, clock and address buffers, rowdec and sae_timer reading row 15.
    `loads` maps the shared lines to the gate widths and wire of the columns they drive."""
    lines = [
        "Vsup  vsup 0 {vdd}",
        "Rvdd  vsup vdd 1",
        "Cvdd  vdd vddc 100p",
        "Resr  vddc 0 0.1",
        "Vio   vio 0 {vdd}",
        "XHDR  0 0 vdd vddp header",
        "XCDP  vddp 0 cap_cmim w=30u l=30u",
        "Vclk  clk_src 0 pwl(0 0 0.5n 0 0.55n {vdd})",
        "Vrd   rd_src  0 {vdd}",
        "Vadr  a_src   0 {vdd}",
        "Xbclk clkg  clk_src vio 0 sg13g2_buf_8",
        "Xbrd  rd    rd_src  vio 0 sg13g2_buf_2",
        "Xba   aq    a_src   vio 0 sg13g2_buf_2",
        "Xbwr  wr    0       vio 0 sg13g2_buf_2",
        "Xbk   kick  0       vio 0 sg13g2_buf_2",
        "Xbdn  din   0       vio 0 sg13g2_buf_2",
        "Xbcl  clamp 0       vio 0 sg13g2_buf_2",
        "Xbpf  pchf  0       vio 0 sg13g2_buf_2",
        "XRD aq aq aq aq clkg rd clamp pchf sae",
        "+ wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0",
        "+ wlen wlreq wloff pch_n vddp vdd 0 rowdec",
        "XST wlreq rd sae vddp 0 sae_timer",
        "XWC wlen wloff wr wwlen wwloff vddp 0 wctl",
    ]

    # gate loads of the columns on PCH_N, WLEN and WLOFF, one device each
    for name, (net, kind, width) in loads["gates"].items():
        rail = "vddp" if kind == "p" else "0"
        area = width * 0.3e-6
        perimeter = 2 * width + 0.6e-6
        lines.append(f"XL{name} {rail} {net} {rail} {rail} sg13_lv_{kind}mos w={width:.4g} l=0.13u"
                     f" ng=1 ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")
    for net, farads in loads["wires"].items():
        lines.append(f"CW{net} {net} 0 {farads:.4g}")
    return "\n".join(lines) + "\n"


def _column_gates(columns):
    """PCH_N, WLEN and WLOFF gate widths of `columns` columns (per column: precharge
    2.5 um PMOS; WLEN 1.12 um PMOS and 0.74 um NMOS; WLOFF 2.24 um PMOS and 1.48 um NMOS)."""
    return {
        "PC": ("pch_n", "p", columns * 2.5e-6),
        "EP": ("wwlen", "p", columns * 1.12e-6),
        "EN": ("wwlen", "n", columns * 0.74e-6),
        "OP": ("wwloff", "p", columns * 2.24e-6),
        "ON": ("wwloff", "n", columns * 1.48e-6),
    }


def _wires(slice_caps, columns):
    # the column's WLEN and WLOFF pins hang on wctl's write-only copies
    top = {"wl15": "wl15", "pch_n": "pch_n", "wlen": "wwlen", "wloff": "wwloff", "sae": "sae"}
    wires = {top[net]: columns * slice_caps[net] for net in top}
    wires["sae"] += 1.5e-15
    return wires


# the sense amplifier's own nets in the extracted column, and their schematic nodes
AMPLIFIER_NETS = {"xsa_s": "xsa{k}.s", "xsa_sb": "xsa{k}.sb", "xsa_t": "xsa{k}.t",
                  "xsa_sx": "xsa{k}.sx", "xsa_sxb": "xsa{k}.sxb", "SO": "so{k}", "SO_N": "son{k}",
                  "bl": "bl{k}", "blb": "blb{k}", "SAE": "sae", "VDDP": "vddp"}


def amplifier_wires(caps, k):
    """The extracted wire capacitors that touch the amplifier's own nets, placed on
    instance k's schematic nodes and summed a node pair; a net outside the amplifier
    becomes ground, and the bit-line's own wire is left to C_BL."""
    own = ("xsa_s", "xsa_sb", "xsa_t", "xsa_sx", "xsa_sxb", "SO", "SO_N")
    pairs = {}
    for a, b, farads in caps:
        if a not in own and b not in own:
            continue
        pair = tuple(sorted(AMPLIFIER_NETS.get(net, "0").format(k=k) for net in (a, b)))
        if pair[0] != pair[1]:
            pairs[pair] = pairs.get(pair, 0.0) + farads
    return "".join(f"CP{k}_{number} {a} {b} {farads:.4g}\n"
                   for number, ((a, b), farads) in enumerate(sorted(pairs.items())))


def timing_deck(header, netlist, flop, slice_caps, bitline_cap, vdd, stop, wires=()):
    """Word line and SAE from the decoder and timer with the 16 columns' loads, and the
    16 sense amplifiers, each given its own split on bit-line capacitors, into qlatch."""
    text = _head("model: word line, sense enable and sense amplifier timing", header, netlist,
                 [flop])
    text += _read_path({"gates": _column_gates(COLUMNS), "wires": _wires(slice_caps, COLUMNS)})

    # row 15 of every column: the selected cells load the word line
    text += "".join(f"XW{c} vdd vdd wl15 vdd 0 bitcell\n" for c in range(COLUMNS))

    # amplifiers on bit-lines precharged to VDD with the split already developed
    for k, split in enumerate(SPLITS):
        text += (f"XSA{k} bl{k} blb{k} sae so{k} son{k} vddp 0 senseamp\n"
                 f"CBL{k} bl{k} 0 {bitline_cap:.4g}\n"
                 f"CBLB{k} blb{k} 0 {bitline_cap:.4g}\n"
                 f"XQ{k} so{k} son{k} 0 q{k} vdd 0 qlatch\n"
                 + (f"XF{k} f{k} 0 q{k} vdd vdd 0 sg13g2_dfrbpq_1\n" if k in LOADED else "")
                 + f"CQ{k} q{k} 0 10f\n"
                 f".ic v(bl{k})={vdd - split:.5g} v(blb{k})={vdd:.5g} v(xq{k}.qib)=0\n"
                 + amplifier_wires(wires, k))

    saved = ["v(wlen)", "v(wl15)", "v(sae)", "v(vddp)"]
    saved += [f"v(so{k})" for k in range(len(SPLITS))]
    saved += [f"v(q{k})" for k in range(len(SPLITS))]
    saved += ["v(clkg)"]
    text += _control(f"tran 10p {stop:.4g}\n"
                     f"wrdata timing.txt {' '.join(saved)}\n", options=READ_PATH_OPTIONS)
    return text


def cell_node(row, node, extracted):
    """A column cell's storage node: Magic flattens x1.q into x1_q."""
    return f"xcol.xb{row}_{node}" if extracted else f"xcol.xb{row}.{node}"


def column_read_deck(header, netlist, flop, slice_caps, stop, extracted):
    """Far-row read of the extracted column (row 15 holds 0, the others 1), the other
    15 columns lumped, SO and SO_N into qlatch as in the macro."""
    text = _head("model: far-row read of the extracted column", header, netlist, [flop])
    others = COLUMNS - 1
    text += _read_path({"gates": _column_gates(others), "wires": _wires(slice_caps, others)})
    text += (
        "XCOL wl15 wl14 wl13 wl12 wl11 wl10 wl9 wl8 wl7 wl6 wl5 wl4 wl3 wl2 wl1 wl0\n"
        "+ pch_n din wwlen wwloff wr kick sae so so_n vddp vdd 0 column\n"
        "XQ so so_n 0 q vdd 0 qlatch\n"
        "XF f 0 q vdd vdd 0 sg13g2_dfrbpq_1\n"
        "CQ q 0 10f\n")

    # other columns on the selected word line and on SAE: their cells and amplifiers
    text += "".join(f"XW{c} vdd vdd wl15 vdd 0 bitcell\n" for c in range(others))
    text += "".join(f"XSA{c} vddp vddp sae so{c} son{c} vddp 0 senseamp\n" for c in range(others))

    text += (f".ic v({cell_node(15, 'q', extracted)})=0 v({cell_node(15, 'qb', extracted)})={{vdd}}"
             " v(xq.qib)=0\n")
    text += "".join(f".ic v({cell_node(r, 'q', extracted)})={{vdd}} v({cell_node(r, 'qb', extracted)})=0\n"
                    for r in range(ROWS - 1))
    text += _control(f"tran 10p {stop:.4g}\n"
                     "wrdata column_read.txt v(wlen) v(wl15) v(sae) v(xcol.bl) v(xcol.blb)"
                     " v(so) v(so_n) v(q) v(vddp)\n", options=READ_PATH_OPTIONS)
    return text


def bitline_cap_deck(header, netlist, extracted):
    """A 20 uA step into the extracted column's BL, every row and the periphery off."""
    text = _head("model: bit-line capacitance of the extracted column", header, netlist)
    text += (
        "Vsup vdd 0 {vdd}\n"
        "XCOL 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0\n"
        "+ vdd 0 0 vdd 0 0 0 so so_n vdd vdd 0 column\n"
        "Iinj xcol.bl 0 pwl(0 0 0.2n 0 0.21n 20u)\n"
        ".ic v(xcol.bl)={vdd} v(xcol.blb)={vdd}\n")
    text += "".join(f".ic v({cell_node(r, 'q', extracted)})={{vdd}} v({cell_node(r, 'qb', extracted)})=0\n"
                    for r in range(ROWS))
    text += _control("tran 5p 1.5n\n"
                     "wrdata bitline_cap.txt v(xcol.bl)\n")
    return text


# ----------------------------------------------------------------------
#  Bitcell distributions
# ----------------------------------------------------------------------
def read_current_deck(header, netlist, vdd, low, high, step):
    """CELLS cells storing 0, BL held at VDD through an ammeter each; the gate voltage
    Vg drives WL, BLB and the cell supply together, so at Vg = VDD each cell reads as
    in the array and below it the pass gate and pull-down see Vg on their gates."""
    text = _head("model: bitcell read current against gate voltage", header, netlist)
    text += "Vbl vbl 0 {vdd}\nVg vg 0 {vdd}\n"
    for i in range(CELLS):
        text += (f"VR{i} vbl br{i} 0\n"
                 f"XR{i} br{i} vg vg vg 0 bitcell\n"
                 f".nodeset v(xr{i}.q)=0 v(xr{i}.qb)={high:.4g}\n")
    currents = " ".join(f"i(vr{i})" for i in range(CELLS))
    text += _control(f"dc Vg {high:.4g} {low:.4g} {-step:.4g}\n"
                     f"wrdata read_current.txt {currents}\n", options="gmin=1e-15")
    return text


def butterfly_deck(header, netlist, vdd, points):
    """Read butterfly of CELLS cells: the loop broken at each cell's storage nodes by a
    1 mohm force from a shared sweep, the other side left open (1 Tohm)."""
    text = _head("model: bitcell read butterfly", header, netlist)
    text += "Vdd vdd 0 {vdd}\nVFQ fq 0 0\nVFQB fqb 0 0\n"
    for i in range(CELLS):
        text += (f"XS{i} vdd vdd vdd vdd 0 bitcell\n"
                 f"RFQ{i} fq xs{i}.q 1e12\n"
                 f"RFQB{i} fqb xs{i}.qb 1e12\n")
    open_q = "".join(f"alter RFQ{i} resistance = 1e12\n" for i in range(CELLS))
    force_q = "".join(f"alter RFQ{i} resistance = 1e-3\n" for i in range(CELLS))
    open_qb = "".join(f"alter RFQB{i} resistance = 1e12\n" for i in range(CELLS))
    force_qb = "".join(f"alter RFQB{i} resistance = 1e-3\n" for i in range(CELLS))
    step = vdd / points
    left = " ".join(f"v(xs{i}.q)" for i in range(CELLS))
    right = " ".join(f"v(xs{i}.qb)" for i in range(CELLS))
    body = (force_qb + f"dc VFQB 0 {vdd:.5g} {step:.5g}\nwrdata butterfly_left.txt {left}\n"
            + open_qb + force_q + f"dc VFQ 0 {vdd:.5g} {step:.5g}\nwrdata butterfly_right.txt {right}\n")
    return text + _control(body, options="gmin=1e-15")


def trip_deck(header, netlist, vdd, ramp):
    """Write trip point of CELLS cells storing Q = 1: each BL ramped from VDD to -0.4 V
    through 100 ohm from a shared source, WL and BLB at VDD."""
    text = _head("model: bitcell write trip point", header, netlist)
    text += ("Vdd vdd 0 {vdd}\n"
             f"Vbl blf 0 dc {{vdd}} pwl(0 {{vdd}} 1n {{vdd}} {ramp + 1e-9:.4g} -0.4)\n")
    for i in range(CELLS):
        text += (f"RW{i} blf bw{i} 100\n"
                 f"XT{i} bw{i} vdd vdd vdd 0 bitcell\n"
                 f".ic v(xt{i}.q)={{vdd}} v(xt{i}.qb)=0\n")
    saved = " ".join(f"v(bw{i}) v(xt{i}.q) v(xt{i}.qb)" for i in range(CELLS))
    return text + _control(f"tran 0.1n {ramp + 1e-9:.4g}\nwrdata trip.txt {saved}\n")


def standby_deck(header, netlist):
    """Hold current of CELLS cells (WL low, bit-lines at VDD), 16 output latches
    isolated with SO and SO_N collapsed, and the header off with VDDP at 0 V."""
    text = _head("model: standby currents", header, netlist)
    text += "Vcell vcell 0 {vdd}\nVbit vbit 0 {vdd}\nVlat vlat 0 {vdd}\nVhdr vhdr 0 {vdd}\n"
    for i in range(CELLS):
        q, qb = ("{vdd}", "0") if i % 2 else ("0", "{vdd}")
        text += (f"XH{i} vbit vbit 0 vcell 0 bitcell\n"
                 f".nodeset v(xh{i}.q)={q} v(xh{i}.qb)={qb}\n")
    # the latches' state is set, because an operating point may land on a metastable one
    for k in range(COLUMNS):
        q, qb = ("{vdd}", "0") if k % 2 else ("0", "{vdd}")
        text += (f"XQ{k} 0 0 vlat q{k} vlat 0 qlatch\n"
                 f".nodeset v(xq{k}.qi)={q} v(xq{k}.qib)={qb}\n")
    text += "XHD vhdr vhdr vhdr 0 header\n"
    body = ("op\n"
            "print -i(vcell)\nprint -i(vbit)\nprint -i(vlat)\nprint -i(vhdr)\n")
    return text + _control(body, options="gmin=1e-15")


# ----------------------------------------------------------------------
#  Sense amplifier offset and write assist
# ----------------------------------------------------------------------
def offset_deck(header, netlist, bitline_cap, vdd, inputs, wires=(), stop=1.2e-9):
    """One step of the offset search on len(inputs) amplifiers: each input forced through
    100 ohm (positive: BL below BLB), SAE at 0.3 ns from sae_timer's skewed driver."""
    text = _head("model: sense amplifier offset step", header, netlist)
    text += ("Vsup  vsup 0 {vdd}\nRvdd  vsup vdd 1\nCvdd  vdd vddc 100p\nResr  vddc 0 0.1\n"
             "XHDR  0 0 vdd vddp header\nXCDP  vddp 0 cap_cmim w=30u l=30u\n"
             "Vsae  sae_src 0 pwl(0 0 0.3n 0 0.35n {vdd})\n"
             "XSI   saen sae_src vddp 0 sg13g2_inv_4\n"
             "XSOP  sae saen vddp vddp sg13_lv_pmos w=36u l=0.13u ng=18 ad=6.8p as=7.5p pd=48u ps=54u\n"
             "XSON  sae saen 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.6p as=1.2p pd=5.2u ps=10.4u\n")
    for k, vin in enumerate(inputs):
        low, high = (vdd - vin, vdd) if vin >= 0 else (vdd, vdd + vin)
        text += (f"XSA{k} bl{k} blb{k} sae so{k} son{k} vddp 0 senseamp\n"
                 f"VF{k} f{k} 0 {low:.6g}\nRF{k} f{k} bl{k} 100\nCBL{k} bl{k} 0 {bitline_cap:.4g}\n"
                 f"VFB{k} fb{k} 0 {high:.6g}\nRFB{k} fb{k} blb{k} 100\nCBLB{k} blb{k} 0 {bitline_cap:.4g}\n"
                 + amplifier_wires(wires, k))
    saved = " ".join(f"v(xsa{k}.sb)-v(xsa{k}.s)" for k in range(len(inputs)))
    return text + _control(f"tran 5p {stop:.4g}\nwrdata offset.txt v(sae) {saved}\n", options="reltol=1e-3")


def write_deck(header, netlist, bitline_wire, vdd, scale=1.0):
    """Assisted write of row 0 of a schematic column: the cell stores Q = 1 and fights
    the write driver, KICK from nbl_timer drives the selected bit-line below ground."""
    text = _head("model: negative bit-line write", header, netlist)
    text += ("Vsup  vsup 0 {vdd}\nRvdd  vsup vdd 1\nCvdd  vdd 0 10p\nVio   vio 0 {vdd}\n"
             "XHD 0 0 vdd vddp header\nXCDP vddp 0 cap_cmim w=30u l=30u\n"
             "X1 bl blb wl vdd 0 bitcell\n"
             + "".join(f"XB{r} bl blb 0 vdd 0 bitcell\n" for r in range(1, ROWS))
             + f"CWBL bl 0 {bitline_wire['bl']:.4g}\nCWBLB blb 0 {bitline_wire['blb']:.4g}\n"
             "XPC bl blb pch_n vddp precharge\n"
             "XWD bl blb din wlen wloff wr kick vddp 0 wdrv\n"
             "XSA bl blb 0 so so_n vddp 0 senseamp\n"
             "XNT wlen wr kick vddp 0 nbl_timer\n"
             + "".join(f"XK{c} k{c} kick vddp 0 sg13g2_inv_1\n" for c in range(1, COLUMNS))
             + "CWK kick 0 12f\n"
             + _pwl("VWLI wli  0", [(0, 0), (1.2, 0), (1.25, 1), (5.0, 1), (5.05, 0)], scale)
             + _pwl("VWEI wlei 0", [(0, 0), (1.2, 0), (1.25, 1), (5.0, 1), (5.05, 0)], scale)
             + _pwl("VWOI wloi 0", [(0, 1), (1.3, 1), (1.35, 0), (5.15, 0), (5.2, 1)], scale)
             + _pwl("VPCI pchi 0", [(0, 0), (1.0, 0), (1.05, 1), (5.35, 1), (5.4, 0)], scale)
             + "VWRI wri  0 {vdd}\n"
             "XBWL wl    wli  vddp 0 sg13g2_buf_8\n"
             "XBWE wlen  wlei vddp 0 sg13g2_buf_4\n"
             "XBWO wloff wloi vddp 0 sg13g2_buf_4\n"
             "XBPC pch_n pchi vddp 0 sg13g2_buf_8\n"
             "XBWR wr    wri  vddp 0 sg13g2_buf_2\n"
             "XBDN din   0    vio  0 sg13g2_buf_2\n"
             "CWWL wl 0 6f\n"
             ".ic v(x1.q)={vdd} v(x1.qb)=0\n")
    return text + _control(f"tran 5p {6.5e-9 * scale:.4g}\nwrdata write.txt v(kick) v(bl) v(x1.q) v(vddp)\n")


def _pwl(head, points, scale):
    """A PWL source of (ns, fraction of VDD) points, its times stretched by scale."""
    body = " ".join(f"{t * scale:.4g}n {{{level}*vdd}}" for t, level in points)
    return f"{head} pwl({body})\n"


# ----------------------------------------------------------------------
#  Clock path: CLK pin to CLKG through the routed control logic
# ----------------------------------------------------------------------
# PD, EN, WE, A and D held low; outputs other than CLKG left on their wire loads
CONTROL_PORTS = ("clk rst_n" + " low" * 23 + " " + " ".join(f"aq{i}" for i in range(4)) + " "
                 + " ".join(f"dq{i}" for i in range(16))
                 + " rd wr acc clkg hdr1_n hdr2_n clamp pch_force iso ready vdd 0")


def clock_deck(header, kit_cells, control, period):
    """Reset released before the first edge with PD = 0: the release is synchronised at
    the first two edges, E0 to E2 follow, and CLKG first pulses at the sixth edge."""
    text = _head("model: CLK to CLKG through the control logic", header, kit_cells, [control])
    text += (
        "Vsup  vsup 0 {vdd}\n"
        "Rvdd  vsup vdd 1\n"
        "Cvdd  vdd vddc 100p\n"
        "Resr  vddc 0 0.1\n"
        "Vio   vio 0 {vdd}\n"
        f"Vclk  clk_src 0 pulse(0 {{vdd}} {period / 2 - 50e-12:.4g} 0.1n 0.1n {period / 2 - 100e-12:.4g} {period:.4g})\n"
        "Vrst  rst_src 0 pwl(0 0 0.2n 0 0.3n {vdd})\n"
        "Xbclk clk   clk_src vio 0 sg13g2_buf_2\n"
        "Xbrst rst_n rst_src vio 0 sg13g2_buf_2\n"
        "Xblow low   0       vio 0 sg13g2_buf_2\n"
        f"XCTL  {CONTROL_PORTS} sevnblram_ctrl\n"
        "* the decoder's tap on CLKG, a kit buf_2\n"
        "Xtap  tap   clkg    vdd 0 sg13g2_buf_2\n"
    )
    # A 1 ns step limit at reltol=1e-4 gave CLK to CLKG within 1 ps of a 10 ps limit
    # at typ, in a seventh of the points.
    stop = 6.0 * period
    return text + _control(f"tran 10p {stop:.4g} 0 {period / 10:.4g}\nwrdata clock.txt v(clk) v(clkg)\n")
