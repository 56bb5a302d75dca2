// Reset test of nowel_seq from an unknown power-up state

`timescale 1ns / 1ns

module nowel_seq_reset_tb;

    localparam int Period = 500;
    localparam int Cases = 9;
    localparam int ResetAt = 300;
    localparam int ReleaseAt = ResetAt + 4 * Period + 30;
    localparam int EndAt = ReleaseAt + 20 * Period;
    localparam int SampleStep = Period / 4;

    int checks[Cases];
    int unknown[Cases];
    int known_before_reset[Cases];
    int never_valid[Cases];

    // Cases
    // source: reset by rst_n alone (pd unknown), by pd alone (rst_n unknown), or by both.
    // clock: running from 100 ns, or stopped low or high from 100 ns.
    for (genvar index = 0; index < Cases; index++) begin : cases
        localparam int Source = index % 3;
        localparam int Clock = index / 3;

        logic clk;
        logic rst_n;
        logic pd;
        logic flag_valid;

        // A port added to nowel_seq without a net of its name here stops the compile, so no
        // output goes unchecked.
        nowel_seq dut (.*);

        initial begin
            #100;
            if (Clock == 0) begin
                clk = 1'b0;
                forever #(Period / 2) clk = ~clk;
            end else begin
                clk = Clock == 2;
            end
        end

        initial begin
            #ResetAt;
            if (Source != 1) rst_n = 1'b0;
            if (Source != 0) pd = 1'b1;

            #(ReleaseAt - ResetAt);
            rst_n = 1'b1;
            pd = 1'b0;
        end

        initial begin
            #(ResetAt - 100);
            known_before_reset[index] = !$isunknown(flag_valid);

            #(100 + 10);
            while ($time < EndAt) begin
                checks[index]++;
                if ($isunknown(flag_valid)) unknown[index] = 1;
                #SampleStep;
            end

            // With the clock running, a known flag_valid must have left its reset value by the
            // end, so that the test has seen the counter come out of reset as well.
            if (Clock == 0 && flag_valid === 1'b0) never_valid[index] = 1;
        end
    end

    // Summary
    initial begin
        int total_checks;
        int total_unknown;
        int total_known;
        int total_never_valid;

        #(EndAt + Period);
        total_checks = 0;
        total_unknown = 0;
        total_known = 0;
        total_never_valid = 0;
        for (int index = 0; index < Cases; index++) begin
            $display("case %0d (source %0d, clock %0d): %0d checks, flag_valid %0s", index, index % 3,
                     index / 3, checks[index], unknown[index] ? "unknown" : "known");
            total_checks += checks[index];
            total_unknown += unknown[index];
            total_known += known_before_reset[index];
            total_never_valid += never_valid[index];
        end
        $display({"nowel_seq_reset_tb summary: checks %0d unknown_outputs %0d known_before_reset %0d",
                  " never_valid %0d"}, total_checks, total_unknown, total_known, total_never_valid);
        $finish;
    end

endmodule
