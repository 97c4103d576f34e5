// ----------------------------------------------------------------------------
// sevnblram_ctrl.sv: pin gate, input registers and sleep/wake sequencer
// ----------------------------------------------------------------------------
//
// Edge names: S0 = the edge that samples PD=1, S1 and S2 the two after it;
// E0 = the edge that samples PD=0 in SLEEP, E1 and E2 the two after it; E3 is
// the first edge whose access can be accepted.
//
// Every output comes straight from a flop, or from one gate whose inputs never
// change together, so nothing that reaches the analog blocks can glitch.
//
// A register is clocked only in a cycle in which it may load: each group sits
// behind a kit clock gate (sg13g2_lgcp_1, a latch that holds the enable while
// its clock is high), so a read clocks about 10 flops and a steady RUN cycle
// none of the sequencer's rising-edge flops.

module sevnblram_ctrl (
    input  logic        CLK,
    input  logic        RST_N,      // async assert, sync release
    input  logic        PD,         // 1 = power down, data kept
    input  logic        EN,
    input  logic        WE,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    output logic [3:0]  A_q,
    output logic [15:0] D_q,
    output logic        RD,         // level for the whole accepted read cycle
    output logic        WR,         // level for the whole accepted write cycle
    output logic        ACC,        // RD or WR, from a flop of its own (decoder gate)
    output logic        CLKG,       // clock of the input registers, awake only
    output logic        HDR1_N,     // weak header stage, active low
    output logic        HDR2_N,     // main header stage, active low
    output logic        CLAMP,      // word-line clamps on
    output logic        ISO,        // output latches hold
    output logic        PCH_FORCE,  // one precharge during the high phase of E2
    output logic        READY
);

    // ------------------------------------------------------------------
    // Sequencer state. Sleep entry (DOWN0, DOWN1) runs to SLEEP once started,
    // whatever PD does; a PD=0 seen there wakes from SLEEP through E0..E2, so
    // every wake gets its full two-cycle settle.
    typedef enum logic [2:0] {
        SLEEP = 3'd0,   // header off, clamps and isolation on
        WAKE0 = 3'd1,   // after E0: header stage 1 on
        WAKE1 = 3'd2,   // after E1: stage 2 on, VDDP settling
        RUN   = 3'd3,   // after E2: READY
        DOWN0 = 3'd4,   // after S0: the access sampled at S0 runs, READY=0
        DOWN1 = 3'd5    // after S1: clamps and isolation back on
    } state_t;

    // Encoding kept through synthesis so that the gate-level benches can read it.
    (* fsm_encoding = "none" *) state_t state;
    state_t state_nx;

    // ------------------------------------------------------------------
    // Pin gate. CLK enters exactly one kit AND; every flop and clock-gate latch
    // sits behind it, so in SLEEP nothing inside toggles. Its enable falls at a
    // falling edge of the gated clock (stop flop) and rises through the wake
    // gate only while CLK is low, so no runt pulse reaches a flop whatever the
    // phase at which PD falls.
    logic pclk, stop_q, wake_n, asleep;
    logic rst_meta_n, rst_sync_n;

    assign asleep = (state == SLEEP) && PD && rst_sync_n;

    (* keep *) sg13g2_and2_2 u_pin (.X(pclk), .A(CLK), .B(!stop_q));

    // Wake gate: low (clearing the stop flop) while CLK is low and PD=0 or
    // RST_N=0. It is the only other cell on the CLK pin.
    (* keep *) sg13g2_a21o_1 u_wake (.X(wake_n), .A1(PD), .A2(RST_N), .B1(CLK));

    always_ff @(negedge pclk or negedge wake_n) begin
        if (!wake_n) stop_q <= 1'b0;
        else         stop_q <= asleep;
    end

    // ------------------------------------------------------------------
    // Sequencer clocks. Each rising-edge flop below loads only its own value
    // again unless the state moves, PCH_FORCE's set flop is still up (E3), or
    // the reset release is pending, so the two groups are clocked only then:
    // in RUN with PD=0 neither pulses. The state group is 8 flops once
    // synthesis has merged the equal clamp and isolation flops, the Liberty's
    // fanout limit, so the synchroniser has a gate of its own.
    logic state_change, seq_en, sync_en, seq_clk, sync_clk;
    logic pch_set_q, pch_cut_q;

    assign seq_en  = state_change || pch_set_q;
    assign sync_en = !rst_sync_n;

    (* keep *) sg13g2_lgcp_1 u_cg_seq  (.GCLK(seq_clk),  .CLK(pclk), .GATE(seq_en));
    (* keep *) sg13g2_lgcp_1 u_cg_sync (.GCLK(sync_clk), .CLK(pclk), .GATE(sync_en));

    // ------------------------------------------------------------------
    // Reset release synchroniser, clocked until rst_sync_n is up. The pin-gated
    // clock keeps running while the release is pending (asleep is 0 until
    // rst_sync_n rises).
    always_ff @(posedge sync_clk or negedge RST_N) begin
        if (!RST_N) begin
            rst_meta_n <= 1'b0;
            rst_sync_n <= 1'b0;
        end else begin
            rst_meta_n <= 1'b1;
            rst_sync_n <= rst_meta_n;
        end
    end

    // ------------------------------------------------------------------
    // Next state. The state flops are cleared straight by RST_N (SLEEP at
    // once); their release is safe because until rst_sync_n rises the next
    // state is SLEEP, which is also the reset value.
    always_comb begin
        state_nx = state;
        case (state)
            SLEEP:   if (!PD && rst_sync_n) state_nx = WAKE0;
            WAKE0:   if (PD) state_nx = DOWN0; else state_nx = WAKE1;
            WAKE1:   if (PD) state_nx = DOWN0; else state_nx = RUN;
            RUN:     if (PD) state_nx = DOWN0;
            DOWN0:   state_nx = DOWN1;
            DOWN1:   state_nx = SLEEP;
            default: state_nx = SLEEP;
        endcase
    end

    assign state_change = (state_nx != state);

    // Registered outputs, computed from the next state so that each one is a
    // flop output. In DOWN0 the header and clamps hold: leaving RUN, the
    // clamps stay off for the access sampled at S0 (R1); leaving a wake, they
    // stay on and the header keeps the stages it had until S2.
    logic hdr1_n_q, hdr2_n_q, clamp_q, iso_q, ready_q;

    always_ff @(posedge seq_clk or negedge RST_N) begin
        if (!RST_N) begin
            state    <= SLEEP;
            hdr1_n_q <= 1'b1;
            hdr2_n_q <= 1'b1;
            clamp_q  <= 1'b1;
            iso_q    <= 1'b1;
            ready_q  <= 1'b0;
        end else begin
            state <= state_nx;
            case (state_nx)
                SLEEP: begin
                    hdr1_n_q <= 1'b1;
                    hdr2_n_q <= 1'b1;
                end
                WAKE0: hdr1_n_q <= 1'b0;
                WAKE1, RUN: begin
                    hdr1_n_q <= 1'b0;
                    hdr2_n_q <= 1'b0;
                end
                default: ;  // DOWN0, DOWN1: header holds until S2
            endcase
            // Clamps and isolation: off only in RUN and in the DOWN0 that
            // follows RUN; released at E2 with VDDP settled (R2).
            if (state_nx == RUN) begin
                clamp_q <= 1'b0;
                iso_q   <= 1'b0;
            end else if (state_nx != DOWN0) begin
                clamp_q <= 1'b1;
                iso_q   <= 1'b1;
            end
            ready_q <= (state_nx == RUN);
        end
    end

    assign HDR1_N = hdr1_n_q;
    assign HDR2_N = hdr2_n_q;
    assign CLAMP  = clamp_q;
    assign ISO    = iso_q;
    assign READY  = ready_q;

    // ------------------------------------------------------------------
    // PCH_FORCE for the high phase of E2 only (R8): set by a rising-edge flop
    // at E2, cut by a falling-edge flop at E2's falling edge. At E3 the set
    // flop falls while the cut flop is still 1, so the AND cannot glitch; an
    // AND with CLK could. The cut flop resets to 1: a reset between E2's
    // falling edge and E3 finds both flops at 1, and clearing both would pulse
    // the AND whenever the cut flop clears first. It samples 0 again at the
    // first falling edge after the release, before any E0.
    always_ff @(posedge seq_clk or negedge RST_N) begin
        if (!RST_N) pch_set_q <= 1'b0;
        else        pch_set_q <= (state == WAKE1) && (state_nx == RUN);
    end

    always_ff @(negedge pclk or negedge RST_N) begin
        if (!RST_N) pch_cut_q <= 1'b1;
        else        pch_cut_q <= pch_set_q;
    end

    assign PCH_FORCE = pch_set_q && !pch_cut_q;

    // ------------------------------------------------------------------
    // Input register clock: pulses at every edge from E3 through S1. At S0 the
    // state is RUN, so the access sampled there is captured (R1); at S1 it is
    // DOWN0 and READY was 0, so RD and WR go back to 0. No pulse in SLEEP or
    // during the wake, where RD and WR are already 0. A wake cut short by PD
    // passes DOWN0 too: one pulse that captures RD=WR=0 (READY was 0).
    logic clkg_en, clkg_en_q, clkg_root, clkg_root2;
    logic access_en, write_en, addr_clk;
    logic [3:0] data_clk;
    assign clkg_en = (state == RUN) || (state == DOWN0);

    // Clock gate: an AND whose enable comes from a falling-edge flop, so the
    // enable moves only while the pin-gated clock is low. Two ANDs with the one
    // enable drive the six kit gates below, three each: one AND on all six kit
    // clock pins (about 35 fF) took 0.27 ns at slow against 0.23 and put CLKG,
    // which the decoder's word-line timing waits for, 0.06 ns later.
    always_ff @(negedge pclk or negedge RST_N) begin
        if (!RST_N) clkg_en_q <= 1'b0;
        else        clkg_en_q <= clkg_en;
    end

    (* keep *) sg13g2_and2_2 u_acc_cg  (.X(clkg_root),  .A(pclk), .B(clkg_en_q));
    (* keep *) sg13g2_and2_2 u_acc_cg2 (.X(clkg_root2), .A(pclk), .B(clkg_en_q));

    // Register clocks behind the access clock gates, one kit gate each with no
    // tree: CLKG with RD, WR and ACC, the address, and the data in four groups
    // of four. CLKG goes through a gate of the same kind at about the same load
    // (three flops and the port), so the decoder's tap and the register clocks
    // leave alike at every corner. Its enable is the access gate's own, so it
    // passes every pulse of clkg_root. The data takes four gates because the
    // kit gate has a size-1 output: two gates of eight flops would clock D_q
    // about 0.14 ns later at slow by the Liberty's tables, and D_q has about
    // 0.05 ns left in its 0.40 ns window after CLKG.
    assign access_en = EN && READY;
    assign write_en  = EN && WE && READY;

    (* keep *) sg13g2_lgcp_1 u_cg_port (.GCLK(CLKG),        .CLK(clkg_root),  .GATE(clkg_en_q));
    (* keep *) sg13g2_lgcp_1 u_cg_addr (.GCLK(addr_clk),    .CLK(clkg_root),  .GATE(access_en));
    (* keep *) sg13g2_lgcp_1 u_cg_d0   (.GCLK(data_clk[0]), .CLK(clkg_root),  .GATE(write_en));
    (* keep *) sg13g2_lgcp_1 u_cg_d1   (.GCLK(data_clk[1]), .CLK(clkg_root2), .GATE(write_en));
    (* keep *) sg13g2_lgcp_1 u_cg_d2   (.GCLK(data_clk[2]), .CLK(clkg_root2), .GATE(write_en));
    (* keep *) sg13g2_lgcp_1 u_cg_d3   (.GCLK(data_clk[3]), .CLK(clkg_root2), .GATE(write_en));

    // Delayed reset for A_q and D_q: RD and WR clear at once and take the word
    // line down; the address must not move before that line is down, or a
    // reset during an access would raise a second one. Three kit delay cells,
    // 0.35 to 0.42 ns each at typ in the Liberty, about 1.2 ns in all; the
    // transistor smoke run at typ (tests/rtl/ctrl_smoke.sp) gave RST_N to RD
    // 0.47 ns and RST_N to A_q0 1.78 ns. Slower corners stretch both alike.
    localparam int N_DLY = 3;
    logic [N_DLY:0] rst_chain;
    assign rst_chain[0] = RST_N;

    for (genvar i = 0; i < N_DLY; i++) begin : g_rst_dly
        (* keep *) sg13g2_dlygate4sd3_1 u_dly (.X(rst_chain[i+1]), .A(rst_chain[i]));
    end

    logic rst_dly_n;
    assign rst_dly_n = rst_chain[N_DLY];

    // Access decode: an access is accepted when READY was 1 in the cycle
    // before the edge.
    // ACC gates WLEN in the decoder. It comes from a flop of its own with a light
    // load: RD or WR through the decoder's OR fell after WLEN's delay chain had
    // risen in an idle cycle after a write at slow, and opened a word line.
    always_ff @(posedge CLKG or negedge RST_N) begin
        if (!RST_N) begin
            RD  <= 1'b0;
            WR  <= 1'b0;
            ACC <= 1'b0;
        end else begin
            RD  <= EN && !WE && READY;
            WR  <= EN &&  WE && READY;
            ACC <= EN && READY;
        end
    end

    // Address and data: loaded by accepted accesses and writes only, and held
    // in between. The decoder reads A_q only under ACC and the write drivers
    // D_q only under WR, which load at the same edge.
    always_ff @(posedge addr_clk or negedge rst_dly_n) begin
        if (!rst_dly_n) A_q <= '0;
        else            A_q <= A;
    end

    for (genvar g = 0; g < 4; g++) begin : g_data
        always_ff @(posedge data_clk[g] or negedge rst_dly_n) begin
            if (!rst_dly_n) D_q[4*g +: 4] <= '0;
            else            D_q[4*g +: 4] <= D[4*g +: 4];
        end
    end

endmodule
