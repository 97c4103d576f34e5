// ----------------------------------------------------------------------------
// seq_model.sv: cycle-level reference model of the sequencer protocol
// ----------------------------------------------------------------------------

`timescale 1ns/10ps

package seq_model_pkg;

    // Power modes, named after the edge that entered them
    typedef enum int {
        ASLEEP,     // SLEEP, S2 or reset
        STAGE1,     // after E0
        STAGE2,     // after E1
        AWAKE,      // after E2, READY
        DRAIN,      // after S0, the access sampled at S0 still under way
        CLAMPED     // after S1
    } mode_t;

endpackage

// Written from the protocol, not from the RTL: the mode steps once per
// pin-gated clock pulse, which the model predicts itself.
module seq_model
    import seq_model_pkg::*;
(
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        PD,
    input  logic        EN,
    input  logic        WE,
    input  logic [3:0]  A,
    input  logic [15:0] D
);

    localparam int RELEASE_PULSES = 2;

    mode_t       mode = ASLEEP;
    int          release_count = 0;
    logic        running = 1'b1;

    // Predicted outputs
    logic [3:0]  A_q = '0;
    logic [15:0] D_q = '0;
    logic        RD = 1'b0, WR = 1'b0, ACC = 1'b0;
    logic        HDR1_N = 1'b1, HDR2_N = 1'b1, CLAMP = 1'b1, ISO = 1'b1;
    logic        PCH_FORCE = 1'b0, READY = 1'b0;

    // Per-edge predictions, valid after each rising edge of CLK
    logic        pin_pulse = 1'b0;     // the pin-gated clock pulses at this edge
    logic        clkg_pulse = 1'b0;    // CLKG pulses at this edge
    logic        addr_pulse = 1'b0;    // the address registers are clocked
    logic        data_pulse = 1'b0;    // the data registers are clocked
    mode_t       mode_before = ASLEEP;

    function automatic logic is_asleep();
        return mode == ASLEEP && PD && RST_N && release_count >= RELEASE_PULSES;
    endfunction

    // ------------------------------------------------------------------
    // Reset: at once, whatever the clock does
    always @(negedge RST_N) begin
        mode          = ASLEEP;
        release_count = 0;
        RD = 1'b0; WR = 1'b0; ACC = 1'b0;
        A_q = '0; D_q = '0;
        HDR1_N = 1'b1; HDR2_N = 1'b1; CLAMP = 1'b1; ISO = 1'b1;
        PCH_FORCE = 1'b0; READY = 1'b0;
    end

    // ------------------------------------------------------------------
    // Clock at the pin: stop at a falling edge while asleep, restart while
    // CLK is low as soon as PD is 0 or RST_N is 0
    always @(negedge CLK)
        if (running && is_asleep()) running = 1'b0;

    always @(CLK or PD or RST_N)
        if (!CLK && (!PD || !RST_N)) running = 1'b1;

    // ------------------------------------------------------------------
    // One step of the protocol per pulse
    always @(posedge CLK) begin
        logic ready_before;

        pin_pulse   = running;
        clkg_pulse  = 1'b0;
        addr_pulse  = 1'b0;
        data_pulse  = 1'b0;
        mode_before = mode;

        if (running && RST_N) begin
            ready_before = READY;

            // input registers: open while awake and for the drain cycle. The
            // address loads on an accepted access and the data on an accepted
            // write only; both hold otherwise.
            clkg_pulse = (mode == AWAKE) || (mode == DRAIN);
            if (clkg_pulse) begin
                addr_pulse = EN && ready_before;
                data_pulse = EN && WE && ready_before;
                if (addr_pulse) A_q = A;
                if (data_pulse) D_q = D;
                RD  = EN && !WE && ready_before;
                WR  = EN &&  WE && ready_before;
                ACC = EN && ready_before;
            end

            // power mode
            case (mode)
                ASLEEP:  if (!PD && release_count >= RELEASE_PULSES) mode = STAGE1;
                STAGE1:  if (PD) mode = DRAIN; else mode = STAGE2;
                STAGE2:  if (PD) mode = DRAIN; else mode = AWAKE;
                AWAKE:   if (PD) mode = DRAIN;
                DRAIN:   mode = CLAMPED;
                CLAMPED: mode = ASLEEP;
            endcase

            if (release_count < RELEASE_PULSES) release_count++;

            // outputs of the new mode
            READY     = (mode == AWAKE);
            PCH_FORCE = (mode_before == STAGE2) && (mode == AWAKE);
            case (mode)
                ASLEEP:  begin HDR1_N = 1'b1; HDR2_N = 1'b1; end
                STAGE1:  HDR1_N = 1'b0;
                STAGE2,
                AWAKE:   begin HDR1_N = 1'b0; HDR2_N = 1'b0; end
                default: ;
            endcase
            // the access sampled at S0 keeps its clamps off and its output open
            if (mode == AWAKE || (mode == DRAIN && mode_before == AWAKE)) begin
                CLAMP = 1'b0;
                ISO   = 1'b0;
            end else begin
                CLAMP = 1'b1;
                ISO   = 1'b1;
            end
        end
    end

    // PCH_FORCE lasts for the high phase of E2 only
    always @(negedge CLK) PCH_FORCE = 1'b0;

endmodule
