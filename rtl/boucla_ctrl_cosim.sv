// boucla_ctrl packed into one input and one output vector for d_cosim
//
// d_cosim connects its k-th input or output to bit k of these vectors, counted
// from the left, so both are declared ascending and read in the order of the
// d_cosim instance in benches/ctrl_cosim.inc.
//
// | Bit | inputs   | outputs    |
// |-----|----------|------------|
// | 0   | clk      | smp        |
// | 1   | rst_n    | fb         |
// | 2   | start    | s1o        |
// | 3   | cds      | s1s        |
// | 4   | pd       | s1v        |
// | 5   | comp_hi  | rst        |
// | 6   | comp_lo  | pre        |
// | 7   | comp_ov  | ahi        |
// | 8   |          | alo        |
// | 9   |          | bhi        |
// | 10  |          | blo        |
// | 11  |          | strobe     |
// | 12  |          | en         |
// | 13  |          | sig        |
// | 14  |          | code[0]    |
// | ... |          | ...        |
// | 24  |          | code[10]   |
// | 25  |          | valid      |

`timescale 1ns / 1ps

module boucla_ctrl_cosim (
    input  wire [0:7]  inputs,
    output wire [0:25] outputs
);

    wire [10:0] code;
    wire [0:25] settled;

    // d_cosim keeps its own copy of the last value sent on each output and
    // never initialises it, so a first change that matches the stale copy is
    // dropped and that switch stays open. Every output is therefore driven z
    // from 0.1 to 0.2 ns, which writes the copy without moving the analog side
    // (a dac_bridge reads z as 0). Benches hold rst_n low through this window.
    logic flush = 1'b0;

    initial begin
        #0.1 flush = 1'b1;
        #0.1 flush = 1'b0;
    end

    // Icarus takes rst_n only at a clock edge, and until then every register is
    // unknown, which the column's operating point would see as mid-rail
    // controls. In silicon rst_n held low from power-up resets the controller at
    // once, so until the first edge with rst_n low the wrapper drives the reset
    // state: the array parked (fb, s1o, s1v, rst, alo, blo) and everything else low.
    localparam logic [0:25] InReset = 26'b01101100101000_00000000000_0;
    logic reset_taken = 1'b0;

    always @(posedge inputs[0]) begin
        if (inputs[1] === 1'b0) reset_taken <= 1'b1;
    end

    assign outputs = flush ? 'z : (reset_taken ? settled : InReset);

    boucla_ctrl ctrl (
        .clk(inputs[0]),
        .rst_n(inputs[1]),
        .start(inputs[2]),
        .cds(inputs[3]),
        .pd(inputs[4]),
        .comp_hi(inputs[5]),
        .comp_lo(inputs[6]),
        .comp_ov(inputs[7]),
        .smp(settled[0]),
        .fb(settled[1]),
        .s1o(settled[2]),
        .s1s(settled[3]),
        .s1v(settled[4]),
        .rst(settled[5]),
        .pre(settled[6]),
        .ahi(settled[7]),
        .alo(settled[8]),
        .bhi(settled[9]),
        .blo(settled[10]),
        .strobe(settled[11]),
        .en(settled[12]),
        .sig(settled[13]),
        .code(code),
        .valid(settled[25])
    );

    assign settled[14:24] = {code[0], code[1], code[2], code[3], code[4], code[5],
                             code[6], code[7], code[8], code[9], code[10]};

endmodule
