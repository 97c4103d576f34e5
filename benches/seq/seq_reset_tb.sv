// ----------------------------------------------------------------------------
// seq_reset_tb.sv: Icarus reset test, no unknown output after reset
// ----------------------------------------------------------------------------

`timescale 1ns/10ps

module seq_reset_tb;

    localparam int N_OUTPUTS = 12;

    logic        CLK, RST_N = 1'bx, PD = 1'bx, EN = 1'bx, WE = 1'bx;
    logic [3:0]  A = 'x;
    logic [15:0] D = 'x;
    logic [3:0]  A_q;
    logic [15:0] D_q;
    logic        RD, WR, ACC, CLKG, HDR1_N, HDR2_N, CLAMP, ISO, PCH_FORCE, READY;

    sevnblram_ctrl dut (.*);

    // ------------------------------------------------------------------
    // Clock, 10 ns, 50 %. +phase_high starts it high at power-up; +pd_high
    // releases the first reset with PD=1.
    logic phase_high, pd_first;

    initial begin
        phase_high = $test$plusargs("phase_high");
        pd_first   = $test$plusargs("pd_high");
        CLK = phase_high;
        forever #5 CLK = ~CLK;
    end

    // ------------------------------------------------------------------
    // Unknown outputs, each port counted once, 0.5 ns after every edge of CLK
    // and 0.1 ns after every change of RST_N from the first assertion on
    string port_name[N_OUTPUTS] = '{"A_q", "D_q", "RD", "WR", "ACC", "CLKG", "HDR1_N",
                                    "HDR2_N", "CLAMP", "ISO", "PCH_FORCE", "READY"};
    logic  port_bad[N_OUTPUTS];
    int    checks = 0, shown = 0, unknown = 0, unknown_at_power_up = 0;
    logic  checking = 1'b0;

    initial foreach (port_bad[k]) port_bad[k] = 1'b0;

    task automatic check_port(input int k, input logic [15:0] value, input int width);
        logic [15:0] mask;
        mask = (width == 16) ? 16'hffff : ((16'h1 << width) - 16'h1);
        checks++;
        if ((^(value & mask)) === 1'bx) begin
            if (checking && (!port_bad[k] || shown < 20))
                $display("UNKNOWN %8.1f ns %s is %b (RST_N %b, PD %b, CLK %b)",
                         $realtime, port_name[k], value & mask, RST_N, PD, CLK);
            if (!port_bad[k]) shown++;
            port_bad[k] = 1'b1;
        end
    endtask

    task automatic check_outputs();
        check_port(0,  16'(A_q),       4);
        check_port(1,  D_q,            16);
        check_port(2,  16'(RD),        1);
        check_port(3,  16'(WR),        1);
        check_port(4,  16'(ACC),       1);
        check_port(5,  16'(CLKG),      1);
        check_port(6,  16'(HDR1_N),    1);
        check_port(7,  16'(HDR2_N),    1);
        check_port(8,  16'(CLAMP),     1);
        check_port(9,  16'(ISO),       1);
        check_port(10, 16'(PCH_FORCE), 1);
        check_port(11, 16'(READY),     1);
    endtask

    always @(CLK)   if (checking) #0.5 check_outputs();
    always @(RST_N) if (checking) #0.1 check_outputs();

    // ------------------------------------------------------------------
    // Stimulus: inputs change 0.2 ns after a falling edge
    task automatic drive(input logic pd, en, we, input logic [3:0] a, input logic [15:0] d);
        @(negedge CLK);
        #0.2;
        PD = pd; EN = en; WE = we; A = a; D = d;
    endtask

    task automatic idle(input int cycles, input logic pd);
        repeat (cycles) drive(pd, 1'b0, 1'b0, 4'h0, 16'h0000);
    endtask

    // RST_N asserted this long after the next rising edge
    task automatic assert_reset(input real after_rise);
        @(posedge CLK);
        #(after_rise);
        RST_N = 1'b0;
        #0.1 checking = 1'b1;
    endtask

    // Inputs unknown while held in reset; PD is set one cycle before the release
    task automatic hold_and_release(input int cycles, input logic pd);
        @(negedge CLK);
        #0.2;
        PD = 1'bx; EN = 1'bx; WE = 1'bx; A = 'x; D = 'x;
        repeat (cycles - 1) @(negedge CLK);
        #0.2 PD = pd; EN = 1'b0; WE = 1'b0; A = '0; D = '0;
        @(negedge CLK);
        #0.2 RST_N = 1'b1;
    endtask

    task automatic wake_and_access();
        idle(3, 1'b0);
        drive(1'b0, 1'b1, 1'b1, 4'h9, 16'h9669);
        drive(1'b0, 1'b1, 1'b0, 4'h9, 16'h0000);
    endtask

    initial begin
        // power-up: flops and RST_N unknown, reset asserted in the start phase.
        // The outputs must start unknown, or the test proves nothing.
        #1.1;
        check_outputs();
        foreach (port_bad[k]) begin
            if (port_bad[k]) unknown_at_power_up++;
            port_bad[k] = 1'b0;
        end
        checks = 0;
        shown = 0;
        $display("power-up: %0d of %0d ports unknown before reset", unknown_at_power_up, N_OUTPUTS);
        #0.1 RST_N = 1'b0;
        #0.1 checking = 1'b1;
        hold_and_release(3, pd_first);
        idle(5, pd_first);

        // reset in a read, released with PD=0
        idle(2, 1'b0);
        wake_and_access();
        drive(1'b0, 1'b1, 1'b0, 4'h3, 16'h0000);
        assert_reset(2.0);
        hold_and_release(2, 1'b0);
        idle(3, 1'b0);

        // reset in a write (low phase), released with PD=1
        wake_and_access();
        drive(1'b0, 1'b1, 1'b1, 4'h4, 16'h4444);
        assert_reset(6.5);
        hold_and_release(2, 1'b1);
        idle(5, 1'b1);

        // reset with the clock stopped, high phase, released with PD=0
        assert_reset(2.5);
        hold_and_release(2, 1'b0);
        idle(3, 1'b0);

        // reset in the wake, released with PD=1
        drive(1'b1, 1'b0, 1'b0, 4'h0, 16'h0000);
        idle(5, 1'b1);
        drive(1'b0, 1'b0, 1'b0, 4'h0, 16'h0000);
        assert_reset(2.0);
        hold_and_release(2, 1'b1);
        idle(5, 1'b1);

        foreach (port_bad[k]) if (port_bad[k]) unknown++;
        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown);
        $display("seq_reset: done");
        $finish;
    end

endmodule
