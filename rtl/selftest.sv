// Self-test sequencer

`timescale 1ns / 1ns

module selftest (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       under,
    input  logic       over,
    output logic       test_on,
    output logic [3:0] leg,
    output logic       busy,
    output logic       done,
    output logic       pass,
    output logic [3:0] status
);

    localparam int SETTLE_CYCLES = 16;
    localparam int LEG_CYCLES = 32;

    typedef enum logic [1:0] {
        IDLE,
        SETTLE,
        LOAD,
        REPORT
    } state_t;

    state_t     state;
    logic [4:0] count;
    logic [1:0] step;
    logic       failed;
    logic [3:0] first_fail;

    logic [1:0] start_sync;
    logic [1:0] under_sync;
    logic [1:0] over_sync;
    logic       start_last;

    logic       start_edge;
    logic       in_window;
    logic [3:0] fail_code;

    // Synchronise the pins
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_sync <= '0;
            under_sync <= '0;
            over_sync  <= '0;
            start_last <= 1'b0;
        end else begin
            start_sync <= {start_sync[0], start};
            under_sync <= {under_sync[0], under};
            over_sync  <= {over_sync[0], over};
            start_last <= start_sync[1];
        end
    end

    assign start_edge = start_sync[1] & ~start_last;
    assign in_window  = ~under_sync[1] & ~over_sync[1];
    assign fail_code  = {over_sync[1], {1'b0, step} + 3'd1};

    // Step through settle, the four legs and the report
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            count      <= '0;
            step       <= '0;
            failed     <= 1'b0;
            first_fail <= '0;
            test_on    <= 1'b0;
            leg        <= '0;
            busy       <= 1'b0;
            done       <= 1'b0;
            pass       <= 1'b0;
            status     <= '0;
        end else begin
            case (state)
                IDLE: begin
                    if (start_edge) begin
                        state      <= SETTLE;
                        count      <= '0;
                        step       <= '0;
                        failed     <= 1'b0;
                        first_fail <= '0;
                        test_on    <= 1'b1;
                        busy       <= 1'b1;
                        done       <= 1'b0;
                        pass       <= 1'b0;
                        status     <= '0;
                    end
                end

                SETTLE: begin
                    if (count == 5'(SETTLE_CYCLES - 1)) begin
                        state <= LOAD;
                        count <= '0;
                        leg   <= 4'b0001;
                    end else begin
                        count <= count + 5'd1;
                    end
                end

                LOAD: begin
                    if (count == 5'(LEG_CYCLES - 1)) begin
                        // Record the first sample outside the window. An unknown level
                        // takes the else branch, so it counts as a fail.
                        if (!failed) begin
                            if (in_window) begin
                                first_fail <= '0;
                            end else begin
                                failed     <= 1'b1;
                                first_fail <= fail_code;
                            end
                        end

                        count <= '0;
                        if (step == 2'd3) begin
                            state   <= REPORT;
                            leg     <= '0;
                            test_on <= 1'b0;
                        end else begin
                            step <= step + 2'd1;
                            leg  <= leg << 1;
                        end
                    end else begin
                        count <= count + 5'd1;
                    end
                end

                REPORT: begin
                    state  <= IDLE;
                    busy   <= 1'b0;
                    done   <= 1'b1;
                    pass   <= ~failed;
                    status <= first_fail;
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
