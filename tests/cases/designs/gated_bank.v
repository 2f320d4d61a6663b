// Four-bit register bank whose write enable (load) becomes a clock gate in synthesis.
// The parity flop keeps an enable of its own, the latch passes a flag from the bank while
// open is high, and the scan flop is placed by name because Yosys does not infer scan.
module gated_bank (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       load,
    input  wire [3:0] data,
    input  wire       capture,
    input  wire       open,
    input  wire       scan_enable,
    input  wire       scan_in,
    output reg  [3:0] bank,
    output reg        parity,
    output reg        window,
    output wire       scan_out
);
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            bank <= 4'd0;
        else if (load)
            bank <= data;
    end

    always @(posedge clk)
        if (capture)
            parity <= ^bank;

    // always_latch marks the latch as intended
    always_latch
        if (open)
            window = bank[3] & ~bank[0];

    sky130_fd_sc_hd__sdfxtp_1 scan_cell (
        .CLK(clk),
        .D(parity),
        .SCD(scan_in),
        .SCE(scan_enable),
        .Q(scan_out)
    );
endmodule
