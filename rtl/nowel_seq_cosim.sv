// Co-simulation wrapper of nowel_seq for ngspice d_cosim (Icarus through ivlng)

// ivlng steps Icarus in ticks of the simulation precision, which defaults to 1 s, and then
// nothing ever happens in ngspice. Both files therefore set a timescale. The precision is
// 1 ns because the shim reports every rejected analog step longer than one tick as a time
// reversal, and the sequencer needs nothing finer.
`timescale 1ns / 1ns

// d_cosim maps the first net of its input list to the MSB, so the list reads [clk rst_n pd]
module nowel_seq_cosim (
    input  logic [2:0] pins_in,
    output logic [0:0] pins_out
);

    nowel_seq sequencer (
        .clk       (pins_in[2]),
        .rst_n     (pins_in[1]),
        .pd        (pins_in[0]),
        .flag_valid(pins_out[0])
    );

endmodule
