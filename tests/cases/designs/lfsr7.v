// Seven-bit Fibonacci LFSR (x^7 + x^6 + 1) with an active-low asynchronous reset.
// XNOR feedback makes the all-zero reset state part of the 127-state sequence.
module lfsr7 (
    input  wire       clk,
    input  wire       rst_n,
    output wire [6:0] state
);
    reg [6:0] bits;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            bits <= 7'd0;
        else
            bits <= {bits[5:0], ~(bits[6] ^ bits[5])};
    end

    assign state = bits;
endmodule
