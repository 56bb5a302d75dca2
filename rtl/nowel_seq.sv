// NOWEL wake-up sequencer.
//
// flag_valid blanks the overcurrent flag while the analog part settles after power-down.
// Power-down or power-on reset clears every flop at once, so flag_valid drops without a clock.
// The release passes a two-flop synchroniser, and flag_valid rises on the 16th clock edge after
// the synchronised release, which is 8.5 to 9.0 us after pd falls at 2 MHz.

`timescale 1ns / 1ns

module nowel_seq (
    input  logic clk,
    input  logic rst_n,
    input  logic pd,
    output logic flag_valid
);

    localparam int unsigned BlankClocks = 16;
    localparam int unsigned CountBits   = $clog2(BlankClocks);

    logic                 clear_n;
    logic [1:0]           release_sync;
    logic [CountBits-1:0] count;

    // Asynchronous clear
    assign clear_n = rst_n & ~pd;

    // Release synchroniser
    // Only release_sync[0] can go metastable when clear_n rises. Every other flop holds its
    // cleared value until release_sync[1] is set, so their recovery timing is not critical.
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            release_sync <= '0;
        end else begin
            release_sync <= {release_sync[0], 1'b1};
        end
    end

    // Blanking counter
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            count      <= '0;
            flag_valid <= 1'b0;
        end else if (release_sync[1] && !flag_valid) begin
            count <= count + 1'b1;
            if (count == CountBits'(BlankClocks - 1)) begin
                flag_valid <= 1'b1;
            end
        end
    end

endmodule
