// ----------------------------------------------------------------------------
// sequencer.sv
// Start-up phases, gear and lock status
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module sequencer (
    input  logic       clk,
    input  logic       rst_n,

    input  logic       trim_enable,
    input  logic [7:0] start_wait,
    input  logic       start_gear,
    input  logic [4:0] preset_coarse,
    input  logic       trim_done,

    input  logic       lock_event,
    input  logic       sum_loss,
    input  logic       slip,

    output logic       load,
    output logic       trim_start,
    output logic       integrate,
    output logic       detect,
    output logic       detect_restart,
    output logic       preload_add,
    output logic       preload_remove,

    output logic [4:0] coarse,
    output logic [3:0] prop_en,
    output logic       div_rst,
    output logic       tracking,
    output logic       locked,
    output logic       lol
);

    // ------------------------------------------------------------------------
    // Phases
    // ------------------------------------------------------------------------
    // The divider restart flop releases the dividers on the next reference
    // edge, so the decisions seen on the first clock after div_rst falls are
    // still taken against a held fb. The integral skips that clock. The lock
    // detector waits two more for the state synchroniser to show the
    // running divider.
    localparam logic [2:0] INTEGRATE_AFTER = 3'd1;
    localparam logic [2:0] DETECT_AFTER    = 3'd3;

    localparam logic [3:0] PROP_ACQUISITION = 4'b1111;
    localparam logic [3:0] PROP_TRACKING    = 4'b0001;

    typedef enum logic [1:0] {
        LOAD = 2'd0,
        WAIT = 2'd3,
        TRIM = 2'd1,
        RUN  = 2'd2
    } phase_t;

    phase_t     phase;
    logic [7:0] wait_clocks;
    logic       started;
    logic [2:0] run_clocks;
    logic       shift;
    logic       loss;

    // The codes take their presets in LOAD and hold them through WAIT, so
    // bias and DCO start on the preset tail before trim or the restart.
    assign started    = (phase == LOAD && start_wait == '0) || (phase == WAIT && wait_clocks >= start_wait);
    assign load       = (phase == LOAD);
    assign trim_start = started && trim_enable;
    assign integrate  = (phase == RUN) && (run_clocks >= INTEGRATE_AFTER);
    assign detect     = (phase == RUN) && (run_clocks >= DETECT_AFTER);

    // ------------------------------------------------------------------------
    // Gear changes
    // ------------------------------------------------------------------------
    // Lock in acquisition shifts to tracking and preloads the integral with
    // the mean offset of the three parked prop units. Loss of lock returns to
    // acquisition and takes the preload back out.
    assign shift          = detect && !tracking && lock_event;
    assign loss           = detect && tracking && locked && (slip || sum_loss);
    assign preload_add    = shift;
    assign preload_remove = loss;
    assign detect_restart = shift || loss;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase       <= LOAD;
            wait_clocks <= '0;
            run_clocks  <= '0;
            coarse     <= '0;
            prop_en    <= '0;
            div_rst    <= 1'b1;
            tracking   <= 1'b0;
            locked     <= 1'b0;
            lol        <= 1'b0;
        end else begin
            case (phase)
                LOAD, WAIT: begin
                    if (phase == LOAD) begin
                        coarse   <= preset_coarse;
                        tracking <= start_gear;
                        phase    <= WAIT;
                    end
                    wait_clocks <= wait_clocks + 8'd1;
                    if (started && trim_enable) begin
                        phase <= TRIM;
                    end else if (started) begin
                        phase   <= RUN;
                        div_rst <= 1'b0;
                        prop_en <= start_gear ? PROP_TRACKING : PROP_ACQUISITION;
                    end
                end

                TRIM: begin
                    if (trim_done) begin
                        phase   <= RUN;
                        div_rst <= 1'b0;
                        prop_en <= tracking ? PROP_TRACKING : PROP_ACQUISITION;
                    end
                end

                RUN: begin
                    if (run_clocks != 3'd7)
                        run_clocks <= run_clocks + 3'd1;

                    if (shift) begin
                        tracking <= 1'b1;
                        prop_en  <= PROP_TRACKING;
                    end else if (loss) begin
                        tracking <= 1'b0;
                        locked   <= 1'b0;
                        lol      <= 1'b1;
                        prop_en  <= PROP_ACQUISITION;
                    end else if (detect && tracking && lock_event) begin
                        locked <= 1'b1;
                    end
                end

                default: phase <= LOAD;
            endcase
        end
    end

endmodule
