// Successive-approximation magnitude trim

module sar_trim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       por_n,
    input  logic       start,
    input  logic       cmp,
    input  logic [5:0] trim_in,
    output logic [5:0] t,
    output logic       rep_en,
    output logic       cmp_clk,
    output logic       done,
    output logic [5:0] trim
);

    typedef enum logic [1:0] {IDLE, WAKE, SETTLE, STROBE} state_t;

    state_t     state;
    logic [3:0] count;
    logic [2:0] bit_index;
    logic [5:0] code;
    logic       searched;
    logic       start_meta;
    logic       start_sync;
    logic       start_seen;
    logic       start_edge;
    logic       reset_n;

    // Reset from the pin or the power-on cell
    // por_n is released with no relation to clk and passes no synchroniser. It releases
    // long before any start, while every flop's next state equals its reset state, so a
    // flop that leaves reset one clock late changes nothing.
    assign reset_n = rst_n && por_n;

    // Select the fuse code until a search has started since reset.
    // The select is combinational from an asynchronously cleared flag, so t follows
    // trim_in even when no clock edge ever arrives.
    assign t    = searched ? code : trim_in;
    assign trim = code;

    // Synchronise start
    // start comes from the tester with no relation to clk, so start_meta may go metastable
    // and only start_sync, a clock later, reaches the edge detector.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            start_meta <= 1'b0;
            start_sync <= 1'b0;
            start_seen <= 1'b0;
        end else begin
            start_meta <= start;
            start_sync <= start_meta;
            start_seen <= start_sync;
        end
    end

    assign start_edge = start_sync && !start_seen;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state      <= IDLE;
            count      <= '0;
            bit_index  <= '0;
            code       <= '0;
            searched   <= 1'b0;
            rep_en     <= 1'b0;
            cmp_clk    <= 1'b0;
            done       <= 1'b0;
        end else begin
            case (state)
                // Wait for a start edge
                IDLE: begin
                    if (start_edge) begin
                        code     <= '0;
                        searched <= 1'b1;
                        rep_en   <= 1'b1;
                        done     <= 1'b0;
                        count    <= '0;
                        state    <= WAKE;
                    end
                end

                // Let the replica settle, then try t5
                WAKE: begin
                    count <= count + 1'b1;
                    if (count == 4'd15) begin
                        code[5]   <= 1'b1;
                        bit_index <= 3'd5;
                        state     <= SETTLE;
                    end
                end

                // Settle the trial code, then strobe
                SETTLE: begin
                    count <= count + 1'b1;
                    if (count == 4'd15) begin
                        cmp_clk <= 1'b1;
                        state   <= STROBE;
                    end
                end

                // Keep the bit while the replica is above vtrimref.
                // cmp is taken at the edge that ends the strobe, because the comparator's
                // latch holds its decision through precharge and a separate sample clock
                // would push the search past 270 us.
                STROBE: begin
                    cmp_clk         <= 1'b0;
                    code[bit_index] <= cmp;
                    if (bit_index == 3'd0) begin
                        rep_en <= 1'b0;
                        done   <= 1'b1;
                        state  <= IDLE;
                    end else begin
                        code[bit_index - 1'b1] <= 1'b1;
                        bit_index              <= bit_index - 1'b1;
                        state                  <= SETTLE;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
