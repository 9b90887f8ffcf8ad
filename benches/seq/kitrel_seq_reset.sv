// ------------------------------------------------------------------------------
// kitrel_seq_reset.sv  ---  sequencer reset test from unknown state
// ------------------------------------------------------------------------------

`timescale 1ps / 1ps

module kitrel_seq_reset;

    localparam int PERIOD_PS = 5000;
    localparam int WAKE_EDGES = 40;

    logic clk;
    logic pd;
    logic ben, ren, mute;

    // The macro's PD gate: SCLK stays high in power-down
    wire  sclk = clk | pd;

    kitrel_sequencer sequencer (.clk(sclk), .*);

    int unknown, checks;

    task automatic check(input string where);
        logic [2:0] outputs;
        outputs = {ben, ren, mute};
        checks++;
        for (int i = 0; i < 3; i++)
            if ($isunknown(outputs[i])) begin
                unknown++;
                $display("UNKNOWN %0.3f ns, %s: %s is %b", $realtime / 1000.0, where,
                         i == 0 ? "MUTE" : i == 1 ? "REN" : "BEN", outputs[i]);
            end
    endtask

    task automatic clock_cycle();
        #(PERIOD_PS / 2 - 1) clk = 1'b1;
        #1 check("CLK rise");
        #(PERIOD_PS / 2 - 1) clk = 1'b0;
        #1 check("CLK fall");
    endtask

    initial begin
        // Unknown state, clock stopped
        clk = 1'bx;
        pd  = 1'bx;
        #(PERIOD_PS);
        clk = 1'b0;
        #(PERIOD_PS);

        // PD with the clock stopped
        pd = 1'b1;
        #1 check("PD asserted, clock stopped");
        #(10 * PERIOD_PS);
        check("PD held, clock stopped");

        // PD with the clock running
        repeat (10)
            clock_cycle();

        // Release late in a low phase, then the whole wake
        #(PERIOD_PS / 2 - 40) pd = 1'b0;
        #1 check("PD released");
        repeat (WAKE_EDGES)
            clock_cycle();

        // PD again, clock running, and a second wake
        pd = 1'b1;
        #1 check("PD asserted, clock running");
        repeat (5)
            clock_cycle();
        pd = 1'b0;
        repeat (WAKE_EDGES)
            clock_cycle();

        if (checks < 2 * (2 * WAKE_EDGES + 15))
            $fatal(1, "only %0d checks ran", checks);
        $display("unknown_outputs = %0d", unknown);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule
