// ------------------------------------------------------------------------------
// kitrel_sequencer_cosim.sv  ---  sequencer wrapper for ngspice d_cosim
// ------------------------------------------------------------------------------

`timescale 1ps / 1ps

module kitrel_sequencer_cosim (
    input  logic [1:0] din,
    output logic [2:0] dout
);

    kitrel_sequencer sequencer (
        .clk  (din[0]),
        .pd   (din[1]),
        .ben  (dout[0]),
        .ren  (dout[1]),
        .mute (dout[2])
    );

endmodule
