// ------------------------------------------------------------------------------
// kitrel_sequencer.sv  ---  power-down and wake-up sequencer
// ------------------------------------------------------------------------------

`timescale 1ps / 1ps

module kitrel_sequencer #(
    parameter int SETTLE = 28,
    parameter int UNMUTE = 4
) (
    input  logic clk,
    input  logic pd,
    output logic ben,
    output logic ren,
    output logic mute
);

    localparam int LAST  = SETTLE + UNMUTE;
    localparam int WIDTH = $clog2(LAST + 1);

    if (SETTLE < 1 || UNMUTE < 1) begin : check_parameters
        $error("SETTLE and UNMUTE must be at least 1");
    end

    logic [1:0]       sync;
    logic [WIDTH-1:0] count;

    // Reset synchroniser
    // Only sync[0] sees a D input away from its reset value when pd is released,
    // so a runt first clock pulse can upset that flop alone and sync[1] absorbs it.
    always_ff @(posedge clk or posedge pd) begin
        if (pd)
            sync <= 2'b00;
        else
            sync <= {sync[0], 1'b1};
    end

    // Bias, settle count, clock, unmute
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            ben   <= 1'b0;
            ren   <= 1'b0;
            mute  <= 1'b1;
            count <= '0;
        end else if (sync[1]) begin
            ben <= 1'b1;

            if (ben && mute)
                count <= count + 1'b1;

            if (ben && count == WIDTH'(SETTLE - 1))
                ren <= 1'b1;

            if (ben && count == WIDTH'(LAST - 1))
                mute <= 1'b0;
        end
    end

endmodule
