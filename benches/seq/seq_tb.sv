// ----------------------------------------------------------------------------
// seq_tb.sv: self-checking sequencer testbench against the reference model
// ----------------------------------------------------------------------------

`timescale 1ns/10ps

module seq_tb;

    import seq_model_pkg::*;

    localparam int          N_RANDOM = 20000;
    localparam int unsigned SEED     = 32'h5e0b_1a0d;
    localparam int          N_SHOWN  = 40;

    // ------------------------------------------------------------------
    // Pins
    logic        CLK = 1'b0, RST_N = 1'b1, PD = 1'b1, EN = 1'b0, WE = 1'b0;
    logic [3:0]  A = '0;
    logic [15:0] D = '0;
    logic [3:0]  A_q;
    logic [15:0] D_q;
    logic        RD, WR, ACC, CLKG, HDR1_N, HDR2_N, CLAMP, ISO, PCH_FORCE, READY;

    sevnblram_ctrl dut (.*);
    seq_model      model (.CLK, .RST_N, .PD, .EN, .WE, .A, .D);

    // The pin gate and the clock gates are kit cells, so their ports are the
    // same in any netlist
    wire pclk       = dut.u_pin.X;
    wire pin_enable = dut.u_pin.B;
    wire addr_clk   = dut.u_cg_addr.GCLK;
    wire [3:0] data_clk = {dut.u_cg_d3.GCLK, dut.u_cg_d2.GCLK, dut.u_cg_d1.GCLK,
                           dut.u_cg_d0.GCLK};
    wire seq_clk    = dut.u_cg_seq.GCLK;
    wire sync_clk   = dut.u_cg_sync.GCLK;

    // ------------------------------------------------------------------
    // Clock, 10 ns period. The high time (duty 40, 50 or 60 %) is taken at
    // each rising edge, so a change never races the clock's own process.
    real t_high = 5.0, high_now = 5.0;

    initial begin
        #5;
        forever begin
            high_now = t_high;
            CLK = 1'b1;
            #(high_now) CLK = 1'b0;
            #(10.0 - high_now);
        end
    end

    // ------------------------------------------------------------------
    // Check bookkeeping
    int    checks = 0, failures = 0;
    logic  checking = 1'b0;
    string section = "power-up";

    task automatic fail(input string what);
        failures++;
        if (failures <= N_SHOWN)
            $display("FAIL %8.1f ns [%s] %s", $realtime, section, what);
    endtask

    task automatic expect_bits(input string name, input logic [15:0] got, input logic [15:0] want);
        checks++;
        if (got !== want) fail($sformatf("%s = %h, model %h", name, got, want));
    endtask

    task automatic compare_outputs(input string where);
        expect_bits({where, " RD"},        16'(RD),        16'(model.RD));
        expect_bits({where, " WR"},        16'(WR),        16'(model.WR));
        expect_bits({where, " ACC"},       16'(ACC),       16'(model.ACC));
        expect_bits({where, " A_q"},       16'(A_q),       16'(model.A_q));
        expect_bits({where, " D_q"},       D_q,            model.D_q);
        expect_bits({where, " READY"},     16'(READY),     16'(model.READY));
        expect_bits({where, " CLAMP"},     16'(CLAMP),     16'(model.CLAMP));
        expect_bits({where, " ISO"},       16'(ISO),       16'(model.ISO));
        expect_bits({where, " HDR1_N"},    16'(HDR1_N),    16'(model.HDR1_N));
        expect_bits({where, " HDR2_N"},    16'(HDR2_N),    16'(model.HDR2_N));
        expect_bits({where, " PCH_FORCE"}, 16'(PCH_FORCE), 16'(model.PCH_FORCE));
    endtask

    // ------------------------------------------------------------------
    // Protocol cases that must be reached
    typedef enum int {
        C_READ, C_WRITE, C_IDLE, C_IGNORED_WAKE, C_IGNORED_S1,
        C_S0_READ, C_S0_WRITE, C_CUT_E0, C_CUT_E1, C_CUT_E2,
        C_WAKE_PD_HIGH, C_WAKE_PD_LOW, C_RESET_READ, C_RESET_WRITE, C_RESET_WAKE,
        C_RELEASE_PD0, C_RELEASE_PD1, C_STOP_AFTER_RELEASE, C_STOPPED,
        C_DUTY40, C_DUTY60, N_CASES
    } case_t;

    string case_name[N_CASES] = '{
        "read accepted", "write accepted", "idle accepted", "access at E1 or E2 ignored",
        "access at S1 ignored", "read at S0 performed", "write at S0 performed",
        "PD=1 in the cycle after E0", "PD=1 in the cycle after E1",
        "PD=1 in the cycle after E2", "wake, PD fell with CLK high",
        "wake, PD fell with CLK low", "RST_N asserted in a read",
        "RST_N asserted in a write", "RST_N asserted in a wake",
        "reset released with PD=0", "reset released with PD=1",
        "clock stopped after a release with PD=1", "clock stopped in SLEEP",
        "wake and access at 40 % duty", "wake and access at 60 % duty"};

    int covered[N_CASES];
    int reached = 0;

    // ------------------------------------------------------------------
    // Clock activity: pulses a cycle, runt pulses, and the pin gate's enable
    int       n_pin = 0, n_clkg = 0, n_pch = 0, n_addr = 0, n_seq = 0;
    int       n_data[4] = '{0, 0, 0, 0};
    realtime  t_clk_rise = 0, t_pin_rise = 0, t_clkg_rise = 0;

    always @(posedge CLK)       t_clk_rise = $realtime;
    always @(posedge pclk)      begin n_pin++;  t_pin_rise  = $realtime; end
    always @(posedge CLKG)      begin n_clkg++; t_clkg_rise = $realtime; end
    always @(posedge PCH_FORCE) n_pch++;
    always @(posedge addr_clk)  n_addr++;
    always @(posedge data_clk[0]) n_data[0]++;
    always @(posedge data_clk[1]) n_data[1]++;
    always @(posedge data_clk[2]) n_data[2]++;
    always @(posedge data_clk[3]) n_data[3]++;
    always @(posedge seq_clk or posedge sync_clk) n_seq++;

    // a full pulse rises and falls with CLK
    always @(negedge pclk)
        if (checking) begin
            checks++;
            if (CLK !== 1'b0 || t_pin_rise != t_clk_rise)
                fail($sformatf("runt pulse on the pin-gated clock, %0.2f ns", $realtime - t_pin_rise));
        end

    // a reset cuts CLKG short on purpose; any other short pulse is a runt
    always @(negedge CLKG)
        if (checking && RST_N) begin
            checks++;
            if (CLK !== 1'b0 || t_clkg_rise != t_clk_rise)
                fail($sformatf("runt pulse on CLKG, %0.2f ns", $realtime - t_clkg_rise));
        end

    // The register clocks behind the kit gates: a pulse rises and falls with
    // CLK, or is cut by a reset, as CLKG
    localparam int N_GATED = 7;
    string gated_name[N_GATED] = '{"address clock", "data clock 0", "data clock 1",
                                   "data clock 2", "data clock 3", "sequencer clock",
                                   "synchroniser clock"};
    wire [N_GATED-1:0] gated = {sync_clk, seq_clk, data_clk, addr_clk};
    logic [N_GATED-1:0] gated_last = '0;
    realtime t_gated_rise[N_GATED];

    always @(gated) begin
        for (int k = 0; k < N_GATED; k++) begin
            if (gated[k] === 1'b1 && gated_last[k] !== 1'b1) t_gated_rise[k] = $realtime;
            if (gated[k] === 1'b0 && gated_last[k] === 1'b1 && checking && RST_N) begin
                checks++;
                if (CLK !== 1'b0 || t_gated_rise[k] != t_clk_rise)
                    fail($sformatf("runt pulse on the %s, %0.2f ns", gated_name[k],
                                   $realtime - t_gated_rise[k]));
            end
        end
        gated_last = gated;
    end

    always @(pin_enable)
        if (checking) begin
            checks++;
            if (CLK !== 1'b0) fail("pin gate enable moved while CLK was high");
        end

    // Nothing behind the pin gate moves while the clock is stopped. The stop
    // edge itself moves pclk, so the quiet window opens just after it.
    int   n_stopped = 0;
    logic quiet = 1'b0;

    always @(CLK) begin
        #0.05;
        quiet = !model.running;
    end

    always @(pclk, CLKG, gated, RD, WR, ACC, A_q, D_q, READY, CLAMP, ISO, HDR1_N, HDR2_N,
             PCH_FORCE)
        if (checking && quiet && !model.running && RST_N) begin
            checks++;
            fail("a signal behind the pin gate moved in SLEEP");
        end

    // Glitches: a control output changes at most once between check points
    localparam int N_CONTROLS = 9;
    string control_name[N_CONTROLS] = '{"PCH_FORCE", "HDR2_N", "HDR1_N", "ISO", "CLAMP",
                                        "READY", "ACC", "WR", "RD"};
    wire  [N_CONTROLS-1:0] controls = {RD, WR, ACC, READY, CLAMP, ISO, HDR1_N, HDR2_N, PCH_FORCE};
    logic [N_CONTROLS-1:0] controls_last = '0;
    int                    toggles[N_CONTROLS];

    always @(controls) begin
        for (int i = 0; i < N_CONTROLS; i++)
            if (controls[i] !== controls_last[i]) toggles[i]++;
        controls_last = controls;
    end

    task automatic check_glitches();
        for (int i = 0; i < N_CONTROLS; i++) begin
            if (checking) begin
                checks++;
                if (toggles[i] > 1)
                    fail($sformatf("glitch on %s, %0d changes", control_name[i], toggles[i]));
            end
            toggles[i] = 0;
        end
    endtask

    // ------------------------------------------------------------------
    // Checks after each edge
    logic  sampled_en, sampled_we, sampled_pd, ready_before = 1'b0;
    mode_t last_mode_before = ASLEEP;
    logic  release_pd1 = 1'b0;

    always @(posedge CLK) begin
        sampled_en = EN;
        sampled_we = WE;
        sampled_pd = PD;
        #0.5;
        if (checking) begin
            expect_bits("pin-gated clock pulses", 16'(n_pin), 16'(model.pin_pulse));
            expect_bits("CLKG pulses", 16'(n_clkg), 16'(model.clkg_pulse));
            expect_bits("address clock pulses", 16'(n_addr), 16'(model.addr_pulse));
            for (int k = 0; k < 4; k++)
                expect_bits($sformatf("data clock %0d pulses", k), 16'(n_data[k]),
                            16'(model.data_pulse));
            expect_bits("PCH_FORCE pulses", 16'(n_pch), 16'(model.PCH_FORCE));
            // the sequencer's registers stay unclocked in RUN from E4 on
            if (model.mode_before == AWAKE && model.mode == AWAKE && last_mode_before == AWAKE)
                expect_bits("sequencer clock pulses in RUN", 16'(n_seq), 16'(0));
            compare_outputs("after rise:");
            note_cases();
        end
        check_glitches();
        n_pin = 0;
        n_clkg = 0;
        n_pch = 0;
        n_addr = 0;
        n_seq = 0;
        foreach (n_data[k]) n_data[k] = 0;
        ready_before = model.READY;
        last_mode_before = model.mode_before;
    end

    always @(negedge CLK) begin
        #0.1;
        if (checking) compare_outputs("after fall:");
        check_glitches();
    end

    always @(negedge model.running)
        if (checking) begin
            covered[C_STOPPED]++;
            if (release_pd1) covered[C_STOP_AFTER_RELEASE]++;
            release_pd1 = 1'b0;
        end

    task automatic note_cases();
        if (!model.pin_pulse) n_stopped++;
        if (model.clkg_pulse && ready_before) begin
            if (model.RD) covered[C_READ]++;
            if (model.WR) covered[C_WRITE]++;
            if (!sampled_en) covered[C_IDLE]++;
            if (high_now == 4.0 && model.ACC) covered[C_DUTY40]++;
            if (high_now == 6.0 && model.ACC) covered[C_DUTY60]++;
        end
        if (model.pin_pulse && sampled_en &&
                (model.mode_before == STAGE1 || model.mode_before == STAGE2))
            covered[C_IGNORED_WAKE]++;
        if (model.pin_pulse && sampled_en && model.mode_before == DRAIN)
            covered[C_IGNORED_S1]++;
        if (model.mode_before == AWAKE && model.mode == DRAIN) begin
            if (model.RD) covered[C_S0_READ]++;
            if (model.WR) covered[C_S0_WRITE]++;
        end
        if (model.mode == DRAIN) begin
            if (model.mode_before == STAGE1) covered[C_CUT_E0]++;
            if (model.mode_before == STAGE2) covered[C_CUT_E1]++;
            if (model.mode_before == AWAKE && last_mode_before == STAGE2)
                covered[C_CUT_E2]++;
        end
    endtask

    // ------------------------------------------------------------------
    // Stimulus. Inputs change 0.2 ns after the falling edge, not at it: the
    // stop flop samples PD at that edge, and a change in the same time step
    // would race it.
    task automatic drive(input logic pd, en, we, input logic [3:0] a, input logic [15:0] d);
        @(negedge CLK);
        #0.2;
        if (PD && !pd && !model.running) covered[C_WAKE_PD_LOW]++;
        PD = pd; EN = en; WE = we; A = a; D = d;
    endtask

    task automatic idle(input int cycles, input logic pd);
        repeat (cycles) drive(pd, 1'b0, 1'b0, 4'h0, 16'h0000);
    endtask

    task automatic set_duty(input int duty);
        t_high = duty / 10.0;
    endtask

    // PD falls in the high phase of the next cycle, with the clock stopped
    task automatic wake_in_high_phase();
        @(posedge CLK);
        #(t_high / 2.0);
        if (!model.running) covered[C_WAKE_PD_HIGH]++;
        PD = 1'b0; EN = 1'b0; WE = 1'b0;
    endtask

    task automatic wake_in_low_phase();
        @(negedge CLK);
        #0.2;
        if (!model.running) covered[C_WAKE_PD_LOW]++;
        PD = 1'b0; EN = 1'b0; WE = 1'b0;
    endtask

    // RST_N asserted at a time after the next rising edge
    task automatic reset_at(input real after_rise);
        @(posedge CLK);
        #(after_rise);
        if (model.RD) covered[C_RESET_READ]++;
        if (model.WR) covered[C_RESET_WRITE]++;
        if (model.mode == STAGE1 || model.mode == STAGE2) covered[C_RESET_WAKE]++;
        RST_N = 1'b0;
        #0.3;
        compare_outputs("at reset:");
    endtask

    task automatic release_reset(input logic pd);
        @(negedge CLK);
        #0.2;
        RST_N = 1'b1;
        PD = pd;
        if (pd) begin
            covered[C_RELEASE_PD1]++;
            release_pd1 = 1'b1;
        end else begin
            covered[C_RELEASE_PD0]++;
        end
    endtask

    task automatic directed_wake_and_sleep(input int duty);
        set_duty(duty);
        idle(3, 1'b1);
        wake_in_high_phase();
        drive(1'b0, 1'b1, 1'b0, 4'h2, 16'h0000);    // sampled at E1, ignored
        drive(1'b0, 1'b1, 1'b1, 4'h2, 16'h1234);    // sampled at E2, ignored
        drive(1'b0, 1'b1, 1'b1, 4'h6, 16'h6a6a);    // E3, first access
        drive(1'b0, 1'b1, 1'b0, 4'h6, 16'h0000);
        drive(1'b1, 1'b1, 1'b0, 4'h9, 16'h0000);    // S0 with a read
        idle(5, 1'b1);
        wake_in_low_phase();
        drive(1'b0, 1'b0, 1'b0, 4'h0, 16'h0000);
        drive(1'b0, 1'b0, 1'b0, 4'h0, 16'h0000);
        drive(1'b0, 1'b1, 1'b0, 4'hc, 16'h0000);
        drive(1'b1, 1'b1, 1'b1, 4'hd, 16'hd00d);    // S0 with a write
        idle(5, 1'b1);
        set_duty(50);
    endtask

    // ------------------------------------------------------------------
    // Random part: xorshift32 with a fixed seed
    int unsigned lfsr = SEED;

    function automatic int unsigned next_random();
        lfsr ^= lfsr << 13;
        lfsr ^= lfsr >> 17;
        lfsr ^= lfsr << 5;
        return lfsr;
    endfunction

    task automatic random_cycles(input int cycles);
        int unsigned r, s;
        for (int c = 0; c < cycles; c++) begin
            r = next_random();
            s = next_random();

            case (s % 8)
                0:       set_duty(40);
                1:       set_duty(60);
                default: set_duty(50);
            endcase

            // reset, now and then, in either phase
            if (s % 97 == 3) begin
                reset_at((s[8]) ? 1.5 : t_high + 1.5);
                idle(1 + s[10:9], r[0]);
                release_reset(r[1]);
                continue;
            end

            // PD falls in the high phase of a stopped clock, now and then
            if (PD && !model.running && r[3:0] < 4) begin
                wake_in_high_phase();
                continue;
            end

            if (PD)
                drive(r[7:4] >= 3, r[8], r[9], r[13:10], r[31:16]);
            else
                drive(r[7:4] == 0, r[8], r[9], r[13:10], r[31:16]);
        end
    endtask

    // ------------------------------------------------------------------
    // Directed part, then the random part
    initial begin
        // Power-up moves every output once before the reset settles it
        #1;
        section = "reset from power-up";
        RST_N = 1'b0;
        #0.3;
        foreach (toggles[i]) toggles[i] = 0;
        checking = 1'b1;
        idle(3, 1'b1);
        release_reset(1'b1);
        idle(5, 1'b1);

        section = "wake, PD falling in the low phase, accesses";
        wake_in_low_phase();
        drive(1'b0, 1'b1, 1'b0, 4'h5, 16'h0000);    // E1: ignored
        drive(1'b0, 1'b1, 1'b1, 4'h5, 16'hbeef);    // E2: ignored
        drive(1'b0, 1'b1, 1'b1, 4'h5, 16'ha5a5);    // E3: write
        drive(1'b0, 1'b1, 1'b0, 4'h5, 16'h0000);
        drive(1'b0, 1'b0, 1'b0, 4'h7, 16'hffff);    // idle
        drive(1'b0, 1'b1, 1'b1, 4'hf, 16'h0f0f);
        drive(1'b0, 1'b1, 1'b0, 4'hf, 16'h0000);

        section = "S0 with a write";
        drive(1'b1, 1'b1, 1'b1, 4'h3, 16'h3c3c);
        drive(1'b1, 1'b1, 1'b0, 4'h3, 16'h0000);    // S1: ignored
        idle(5, 1'b1);

        section = "wake, PD falling in the high phase";
        wake_in_high_phase();
        idle(2, 1'b0);
        drive(1'b0, 1'b1, 1'b0, 4'h3, 16'h0000);
        drive(1'b1, 1'b1, 1'b0, 4'h5, 16'h0000);    // S0 with a read
        idle(4, 1'b1);

        section = "PD=1 in the cycle after E0";
        wake_in_low_phase();
        drive(1'b1, 1'b1, 1'b1, 4'h7, 16'h7777);
        idle(5, 1'b1);

        section = "PD=1 in the cycle after E1";
        wake_in_low_phase();
        idle(1, 1'b0);
        drive(1'b1, 1'b1, 1'b0, 4'h7, 16'h0000);
        idle(5, 1'b1);

        section = "PD=1 in the cycle after E2, with the first access";
        wake_in_high_phase();
        idle(2, 1'b0);
        drive(1'b1, 1'b1, 1'b1, 4'h8, 16'h8888);
        idle(5, 1'b1);

        section = "PD back to 0 during S1 and S2";
        wake_in_low_phase();
        idle(3, 1'b0);
        drive(1'b1, 1'b0, 1'b0, 4'h0, 16'h0000);
        idle(1, 1'b0);
        idle(6, 1'b0);
        idle(4, 1'b1);

        section = "RST_N in a read, released with PD=0";
        wake_in_low_phase();
        idle(2, 1'b0);
        drive(1'b0, 1'b1, 1'b0, 4'ha, 16'h0000);
        reset_at(2.0);
        idle(2, 1'b0);
        release_reset(1'b0);
        idle(6, 1'b0);

        section = "RST_N in a write, released with PD=1";
        drive(1'b0, 1'b1, 1'b1, 4'hb, 16'hb0b0);
        reset_at(3.5);
        idle(2, 1'b0);
        release_reset(1'b1);
        idle(5, 1'b1);

        section = "RST_N in a write (low phase), released with PD=0";
        wake_in_low_phase();
        idle(2, 1'b0);
        drive(1'b0, 1'b1, 1'b1, 4'h1, 16'h1111);
        reset_at(6.5);
        idle(1, 1'b1);
        release_reset(1'b0);
        idle(6, 1'b0);

        section = "RST_N in the wake";
        drive(1'b1, 1'b0, 1'b0, 4'h0, 16'h0000);
        idle(5, 1'b1);
        wake_in_low_phase();
        reset_at(2.0);                               // after E0
        idle(1, 1'b0);
        release_reset(1'b0);
        idle(4, 1'b0);                               // after E1 of the next wake
        reset_at(7.0);
        idle(1, 1'b0);
        release_reset(1'b1);
        idle(5, 1'b1);

        section = "RST_N with the clock stopped";
        reset_at(2.5);
        idle(2, 1'b1);
        release_reset(1'b1);
        idle(4, 1'b1);
        reset_at(7.5);
        idle(1, 1'b1);
        release_reset(1'b1);
        idle(4, 1'b1);

        section = "duty 40 %";
        directed_wake_and_sleep(40);
        section = "duty 60 %";
        directed_wake_and_sleep(60);

        section = "random";
        random_cycles(N_RANDOM);
        idle(2, PD);
        #1;

        // Cases not reached count as failures
        for (int k = 0; k < N_CASES; k++) begin
            $display("case %-42s %0d", case_name[k], covered[k]);
            if (covered[k] > 0) reached++;
            else fail({"case never reached: ", case_name[k]});
        end
        $display("cases = %0d of %0d", reached, N_CASES);
        $display("stopped_cycles = %0d", n_stopped);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("seq_tb: done");
        $finish;
    end

endmodule
