// ----------------------------------------------------------------------------
// ctrl_quick_tb.sv: quick table run of the control logic
// ----------------------------------------------------------------------------
//
// Compiled once on rtl/sevnblram_ctrl.sv and once on the routed netlist
// (define GATE), both with the kit's Verilog cell models. The run script
// compares the two tables and fails on any unknown value or runt line.

`timescale 1ns/10ps

module ctrl_quick_tb;

    localparam real T = 10.0;   // 100 MHz

    logic        CLK = 1'b0, RST_N = 1'b1, PD = 1'b1, EN = 1'b0, WE = 1'b0;
    logic [3:0]  A = '0;
    logic [15:0] D = '0;
    logic [3:0]  A_q;
    logic [15:0] D_q;
    logic        RD, WR, ACC, CLKG, HDR1_N, HDR2_N, CLAMP, PCH_FORCE, ISO, READY;

    sevnblram_ctrl dut (.*);

    always #(T/2) CLK = ~CLK;

    // Pulses of the pin-gated clock and of CLKG since the last table line
    int n_clkg = 0, n_pin = 0;
    always @(posedge CLKG) n_clkg++;
    always @(posedge dut.pclk) n_pin++;

    // Runt check: every pulse of the pin-gated clock must last the whole high
    // phase of CLK.
    realtime t_pin_rise = 0;
    always @(posedge dut.pclk) t_pin_rise = $realtime;
    always @(negedge dut.pclk)
        if ($realtime - t_pin_rise < T/2 - 0.01)
            $display("%6.1f RUNT pulse on the pin-gated clock, %0.2f ns wide",
                     $realtime, $realtime - t_pin_rise);

    // PCH_FORCE must be gone by the falling edge; record it just after
    // (0 until the first falling edge, which is a bench value, not the DUT's).
    logic pch_at_fall = 1'b0;
    always @(negedge CLK) #0.5 pch_at_fall = PCH_FORCE;

    function automatic string state_name(input logic [2:0] s);
        case (s)
            3'd0: return "SLEEP";
            3'd1: return "WAKE0";
            3'd2: return "WAKE1";
            3'd3: return "RUN";
            3'd4: return "DOWN0";
            3'd5: return "DOWN1";
            default: return "?";
        endcase
    endfunction

    // Inputs sampled at the edge, then state and outputs 1 ns after it.
    int edge_no = 0;
    string note = "";
    logic s_rst, s_pd, s_en, s_we;
    logic [3:0] s_a;
    logic [15:0] s_d;

    task automatic line(input string tag);
        $display("%6.1f %3s %-5s |  %b   %b  %b  %b  %h %h | %-5s |  %0d   %0d  |  %b  %b  %h %h |   %b      %b     %b    %b    %b     %b     %b   | %s",
                 $realtime, tag, "", s_rst, s_pd, s_en, s_we, s_a, s_d,
                 state_name(dut.state), n_pin, n_clkg, RD, WR, A_q, D_q,
                 HDR1_N, HDR2_N, CLAMP, ISO, PCH_FORCE, pch_at_fall, READY, note);
        n_clkg = 0;
        n_pin = 0;
    endtask

    always @(posedge CLK) begin
        s_rst = RST_N; s_pd = PD; s_en = EN; s_we = WE; s_a = A; s_d = D;
        edge_no++;
        #1 line($sformatf("%0d", edge_no));
    end

    // Inputs move only at falling edges (5 ns setup and hold)
    task automatic cyc(input logic pd, en, we, input logic [3:0] a,
                       input logic [15:0] d, input string why);
        @(negedge CLK);
        PD = pd; EN = en; WE = we; A = a; D = d; note = why;
    endtask

    initial begin
        // Reset asserted as an edge, 1 ns in, so that it acts at once (async).
        #1 RST_N = 1'b0;
        $display("  t/ns edge       | RST PD EN WE A D    | state | pin clkg | RD WR A_q D_q  | HDR1_N HDR2_N CLAMP ISO PCH PCH@fall READY | inputs for this edge");
        repeat (3) cyc(1, 0, 0, 4'h0, 16'h0000, "reset held, clock running");
        @(negedge CLK); RST_N = 1'b1; note = "reset released (sync)";
        repeat (4) cyc(1, 0, 0, 4'h0, 16'h0000, "asleep, PD=1");
        cyc(0, 0, 0, 4'h0, 16'h0000, "E0: PD=0");
        cyc(0, 1, 0, 4'h5, 16'h0000, "E1: read while READY=0, ignored");
        cyc(0, 0, 0, 4'h0, 16'h0000, "E2");
        cyc(0, 1, 1, 4'h5, 16'ha5a5, "E3: write a5a5 to 5");
        cyc(0, 1, 0, 4'h5, 16'h0000, "read 5");
        cyc(0, 0, 0, 4'h0, 16'h0000, "idle");
        cyc(1, 1, 1, 4'h3, 16'h3c3c, "S0: PD=1 with a write of 3c3c to 3 (R1)");
        cyc(1, 1, 0, 4'h3, 16'h0000, "S1: read while READY=0, ignored");
        cyc(1, 0, 0, 4'h0, 16'h0000, "S2");
        repeat (4) cyc(1, 0, 0, 4'h0, 16'h0000, "asleep");
        cyc(0, 0, 0, 4'h0, 16'h0000, "E0");
        cyc(0, 0, 0, 4'h0, 16'h0000, "E1");
        cyc(0, 0, 0, 4'h0, 16'h0000, "E2");
        cyc(0, 1, 0, 4'h3, 16'h0000, "E3: read 3");
        cyc(0, 1, 0, 4'h5, 16'h0000, "read 5");
        cyc(1, 0, 0, 4'h0, 16'h0000, "S0: PD=1, idle");
        cyc(1, 0, 0, 4'h0, 16'h0000, "S1");
        cyc(1, 0, 0, 4'h0, 16'h0000, "S2");
        repeat (2) cyc(1, 0, 0, 4'h0, 16'h0000, "asleep");
        // PD falls 2.5 ns into the high phase: the clock restarts at the falling
        // edge, and the first full pulse is E0
        @(posedge CLK); #2.5 PD = 1'b0; note = "E0: PD fell while CLK was high";
        @(negedge CLK);
        cyc(1, 1, 1, 4'h7, 16'h7777, "PD=1 during the wake (S0), write ignored");
        cyc(1, 0, 0, 4'h0, 16'h0000, "S1");
        cyc(1, 0, 0, 4'h0, 16'h0000, "S2");
        repeat (2) cyc(1, 0, 0, 4'h0, 16'h0000, "asleep");
        cyc(0, 0, 0, 4'h0, 16'h0000, "E0");
        cyc(0, 0, 0, 4'h0, 16'h0000, "E1");
        cyc(0, 0, 0, 4'h0, 16'h0000, "E2");
        cyc(0, 1, 1, 4'hf, 16'hffff, "E3: write ffff to f, reset 2 ns after the edge");
        // Reset in the high phase of the write: RD/WR and the sequencer clear at
        // once, A_q/D_q only after the delay chain (zero delay in these models).
        @(posedge CLK); #1.5;
        $display("%6.1f --- before reset: WR=%b A_q=%h D_q=%h", $realtime, WR, A_q, D_q);
        #0.5 RST_N = 1'b0;
        #0.1 $display("%6.1f --- RST_N=0:     WR=%b RD=%b A_q=%h D_q=%h CLAMP=%b ISO=%b HDR1_N=%b HDR2_N=%b READY=%b state=%s",
                      $realtime, WR, RD, A_q, D_q, CLAMP, ISO, HDR1_N, HDR2_N, READY, state_name(dut.state));
        note = "reset held";
        repeat (2) cyc(0, 0, 0, 4'h0, 16'h0000, "reset held, PD=0");
        @(negedge CLK); RST_N = 1'b1; note = "reset released with PD=0";
        repeat (5) cyc(0, 0, 0, 4'h0, 16'h0000, "wakes after the release is synchronised");
        cyc(0, 1, 0, 4'hf, 16'h0000, "read f");
        cyc(1, 0, 0, 4'h0, 16'h0000, "S0");
        repeat (3) cyc(1, 0, 0, 4'h0, 16'h0000, "");
        @(negedge CLK);
        $finish;
    end

endmodule
