// ----------------------------------------------------------------------------
// sequencer.sv
// Start-up phases, gear and lock status
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module sequencer (
    input  logic       clk,
    input  logic       rst_n,

    input  logic       manual,
    input  logic       trim_enable,
    input  logic [7:0] start_wait,
    input  logic       start_gear,
    input  logic       lol_search,
    input  logic       restart,
    input  logic       lol_clear,
    input  logic       timeout_clear,
    input  logic [7:0] acq_limit,

    input  logic       trim_done_in,
    input  logic       knee_found_in,
    input  logic       search_done,
    input  logic       search_no_band,
    input  logic       search_stopped,

    input  logic       window_end,
    input  logic       lock_event,
    input  logic       sum_loss,
    input  logic       slip,

    output logic       load,
    output logic       trim_start,
    output logic       search_start,
    output logic       integrate,
    output logic       detect,
    output logic       detect_restart,
    output logic       preload_add,
    output logic       preload_remove,

    output logic [3:0] prop_en,
    output logic       div_rst,
    output logic       tracking,
    output logic       locked,
    output logic       lol,
    output logic       trim_done,
    output logic       knee_found,
    output logic       no_band,
    output logic       stopped,
    output logic       acq_timeout,
    output logic [2:0] phase_code
);

    // ------------------------------------------------------------------------
    // Phases
    // ------------------------------------------------------------------------
    // The divider restart flop releases the dividers on the next reference
    // edge, so the decisions sampled on the first clock after div_rst falls
    // are still taken against a held fb. They reach the integral one clock
    // later through the decision flops, so it skips two clocks. The lock
    // detector waits for the state synchroniser to show the running divider.
    localparam logic [2:0] INTEGRATE_AFTER = 3'd2;
    localparam logic [2:0] DETECT_AFTER    = 3'd3;

    // The band search starts four clocks after div_rst falls, once the
    // released dividers run. The restart before acquisition holds the
    // dividers for two control clocks, four reference edges.
    localparam logic [2:0] SEARCH_LEAD   = 3'd3;
    localparam logic [2:0] RESTART_HOLD  = 3'd2;

    localparam logic [3:0] PROP_ACQUISITION = 4'b1111;
    localparam logic [3:0] PROP_TRACKING    = 4'b0001;
    localparam logic [3:0] PROP_PARKED      = 4'b0000;

    typedef enum logic [2:0] {
        LOAD    = 3'd0,
        WAIT    = 3'd1,
        TRIM    = 3'd2,
        SEARCH  = 3'd3,
        RESTART = 3'd4,
        RUN     = 3'd5,
        HALT    = 3'd6
    } phase_t;

    phase_t     phase;
    logic [7:0] wait_clocks;
    logic [2:0] run_clocks;
    logic [2:0] lead_clocks;
    logic       searching;
    logic       trim_seen;
    logic       knee_seen;
    logic       started;
    logic       shift;
    logic       loss;
    logic       research;
    logic [7:0] acq_windows;
    logic       expire;

    // The codes take their presets in LOAD and hold them through WAIT, so
    // bias and DCO start on the preset tail before trim, search or restart.
    assign started      = (phase == LOAD && start_wait == '0) || (phase == WAIT && wait_clocks >= start_wait);
    assign load         = (phase == LOAD);
    assign trim_start   = started && trim_enable;
    assign search_start = (phase == SEARCH) && !searching && (lead_clocks >= SEARCH_LEAD);
    assign integrate    = (phase == RUN) && (run_clocks >= INTEGRATE_AFTER);
    assign detect       = (phase == RUN) && (run_clocks >= DETECT_AFTER);
    assign phase_code   = phase;

    // amp_trim's done and knee_found may be levels or pulses. Each is passed
    // straight on, and held here until the next load.
    assign trim_done    = trim_done_in || trim_seen;
    assign knee_found   = knee_found_in || knee_seen;

    // ------------------------------------------------------------------------
    // Gear changes
    // ------------------------------------------------------------------------
    // Lock in acquisition shifts to tracking and preloads the integral with
    // the mean offset of the three parked prop units. Any slip or a sum over
    // lol_limit in the tracking gear is loss of lock, whether lock has been
    // declared yet or not. Loss of lock returns through the band search, or
    // to acquisition with the preload taken back out.
    assign shift          = detect && !tracking && lock_event;
    assign loss           = detect && tracking && (slip || sum_loss);
    assign research       = !manual && lol_search;
    assign preload_add    = shift;
    assign preload_remove = loss && !research;
    assign detect_restart = shift || loss;

    // ------------------------------------------------------------------------
    // Acquisition limit
    // ------------------------------------------------------------------------
    // Windows are counted from entry to the acquisition gear. A window that
    // ends without a shift on the acq_limit-th sets acq_timeout and restarts
    // from LOAD, as a restart written to CTRL does, so trim, knee selection
    // and band search run again (or the preset start repeats).
    assign expire = detect && !tracking && window_end && !lock_event &&
                    ({1'b0, acq_windows} + 9'd1 >= {1'b0, acq_limit});

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase       <= LOAD;
            wait_clocks <= '0;
            run_clocks  <= '0;
            lead_clocks <= '0;
            searching   <= 1'b0;
            trim_seen   <= 1'b0;
            knee_seen   <= 1'b0;
            no_band     <= 1'b0;
            stopped     <= 1'b0;
            acq_timeout <= 1'b0;
            acq_windows <= '0;
            prop_en     <= PROP_PARKED;
            div_rst     <= 1'b1;
            tracking    <= 1'b0;
            locked      <= 1'b0;
            lol         <= 1'b0;
        end else if (restart) begin
            phase       <= LOAD;
            wait_clocks <= '0;
            run_clocks  <= '0;
            lead_clocks <= '0;
            searching   <= 1'b0;
            trim_seen   <= 1'b0;
            knee_seen   <= 1'b0;
            no_band     <= 1'b0;
            stopped     <= 1'b0;
            acq_windows <= '0;
            prop_en     <= PROP_PARKED;
            div_rst     <= 1'b1;
            tracking    <= 1'b0;
            locked      <= 1'b0;
            if (lol_clear)
                lol <= 1'b0;
            if (timeout_clear)
                acq_timeout <= 1'b0;
        end else begin
            if (lol_clear)
                lol <= 1'b0;
            if (timeout_clear)
                acq_timeout <= 1'b0;
            if (phase != RUN || tracking)
                acq_windows <= '0;
            else if (detect && window_end)
                acq_windows <= acq_windows + 8'd1;
            if (knee_found_in && phase != LOAD)
                knee_seen <= 1'b1;

            case (phase)
                LOAD, WAIT: begin
                    if (phase == LOAD) begin
                        tracking  <= start_gear && manual;
                        trim_seen <= 1'b0;
                        knee_seen <= 1'b0;
                        phase     <= WAIT;
                    end
                    wait_clocks <= wait_clocks + 8'd1;
                    if (started && trim_enable) begin
                        phase <= TRIM;
                    end else if (started && !manual) begin
                        phase       <= SEARCH;
                        div_rst     <= 1'b0;
                        lead_clocks <= '0;
                    end else if (started) begin
                        phase   <= RUN;
                        div_rst <= 1'b0;
                        prop_en <= start_gear ? PROP_TRACKING : PROP_ACQUISITION;
                    end
                end

                TRIM: begin
                    if (trim_done_in) begin
                        trim_seen  <= 1'b1;
                        div_rst    <= 1'b0;
                        if (manual) begin
                            phase   <= RUN;
                            prop_en <= tracking ? PROP_TRACKING : PROP_ACQUISITION;
                        end else begin
                            phase       <= SEARCH;
                            lead_clocks <= '0;
                        end
                    end
                end

                SEARCH: begin
                    if (lead_clocks != 3'd7)
                        lead_clocks <= lead_clocks + 3'd1;
                    if (search_start)
                        searching <= 1'b1;
                    if (search_done) begin
                        searching <= 1'b0;
                        if (search_no_band) begin
                            phase   <= HALT;
                            no_band <= 1'b1;
                            stopped <= search_stopped;
                        end else begin
                            phase       <= RESTART;
                            div_rst     <= 1'b1;
                            lead_clocks <= '0;
                        end
                    end
                end

                RESTART: begin
                    lead_clocks <= lead_clocks + 3'd1;
                    if (lead_clocks + 3'd1 >= RESTART_HOLD) begin
                        phase      <= RUN;
                        div_rst    <= 1'b0;
                        run_clocks <= '0;
                        prop_en    <= PROP_ACQUISITION;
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
                        if (research) begin
                            phase       <= SEARCH;
                            prop_en     <= PROP_PARKED;
                            lead_clocks <= '0;
                        end else begin
                            prop_en <= PROP_ACQUISITION;
                        end
                    end else if (expire) begin
                        phase       <= LOAD;
                        acq_timeout <= 1'b1;
                        wait_clocks <= '0;
                        run_clocks  <= '0;
                        lead_clocks <= '0;
                        prop_en     <= PROP_PARKED;
                        div_rst     <= 1'b1;
                    end else if (detect && tracking && lock_event) begin
                        locked <= 1'b1;
                    end
                end

                HALT: ;

                default: phase <= LOAD;
            endcase
        end
    end

endmodule
