// Self-checking testbench of nowel_seq against a behavioural reference model

`timescale 1ps / 1ps

module nowel_seq_tb;

    // Times in ps. The clock rises at Period/2 + k * Period.
    localparam longint Period = 500_000;
    localparam int     ValidEdges = 18;
    localparam longint MinGap = 100;
    localparam longint CheckDelay = 10;
    localparam int     Steps = 6000;
    localparam int     ReportLimit = 10;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic pd = 1'b1;
    logic flag_valid;

    nowel_seq dut (.*);

    // Clock
    // The phase runs free, and clk follows it unless the clock is stopped, so clk stays at its
    // level through a stop and every rising edge keeps to the phase's grid.
    logic phase = 1'b0;
    bit   clock_stopped = 1'b0;

    always #(Period / 2) phase = ~phase;

    always @(phase) begin
        if (!clock_stopped) clk = phase;
    end

    // Reference model
    // flag_valid is high once 18 rising edges have passed since the last release of the clear:
    // two for the synchroniser and 16 for the blank.
    wire clear = pd || !rst_n;
    int  edges = 0;
    wire expected = !clear && edges >= ValidEdges;

    always @(posedge clk or posedge clear) begin
        if (clear) begin
            edges <= 0;
        end else if (edges < ValidEdges) begin
            edges <= edges + 1;
        end
    end

    // Checker
    // Every state change follows a rising edge or an input change, so a comparison shortly
    // after each of them sees every state. The stimulus keeps events MinGap apart, which is
    // longer than CheckDelay.
    int checks = 0;
    int mismatches = 0;

    task automatic compare();
        checks++;
        if (flag_valid !== expected) begin
            mismatches++;
            if (mismatches <= ReportLimit) begin
                $display("mismatch at %0t ps: pd %b rst_n %b edges %0d clock %s, flag_valid %b, expected %b",
                         $time, pd, rst_n, edges, clock_stopped ? "stopped" : "running", flag_valid,
                         expected);
            end
        end
    endtask

    always @(posedge clk or pd or rst_n) begin
        #CheckDelay;
        compare();
    end

    // Coverage
    int valid_rises = 0;
    int clears_while_counting = 0;
    int clears_while_valid = 0;
    int long_valid_runs = 0;
    int short_pulses = 0;
    int near_edge_changes = 0;
    int valid_edges = 0;

    always @(posedge expected) valid_rises++;

    always @(posedge clear) begin
        if (edges > 0 && edges < ValidEdges) clears_while_counting++;
        if (edges >= ValidEdges) begin
            clears_while_valid++;
            if (valid_edges >= 16) long_valid_runs++;
        end
    end

    always @(posedge clk) begin
        if (expected) valid_edges++;
        else valid_edges = 0;
    end

    // Coverage of the stopped clock
    int stops_while_counting = 0;
    int stops_while_valid = 0;
    int releases_while_stopped = 0;
    int clears_while_stopped_valid = 0;
    int long_stops_blanked = 0;

    always @(negedge clear) begin
        if (clock_stopped) releases_while_stopped++;
    end

    always @(posedge clear) begin
        if (clock_stopped && edges >= ValidEdges) clears_while_stopped_valid++;
    end

    // Random stimulus
    int     seed = 20240611;
    longint last_change = 0;

    function automatic longint uniform(input longint low, input longint high);
        uniform = low + longint'({$random(seed)}) % (high - low + 1);
    endfunction

    function automatic longint next_edge(input longint t);
        next_edge = ((t - Period / 2 + Period - 1) / Period) * Period + Period / 2;
    endfunction

    function automatic longint edge_distance(input longint t);
        longint after;
        after = next_edge(t);
        edge_distance = (after - t < t - (after - Period)) ? after - t : t - (after - Period);
    endfunction

    // Moves a change time on until it keeps MinGap from the rising edges and the last change
    function automatic longint legal(input longint t);
        while (t < $time + MinGap || t < last_change + MinGap || edge_distance(t) < MinGap) begin
            t += MinGap;
        end
        legal = t;
    endfunction

    // A change time within the next cycles, anywhere or 0.1 to 3 ns either side of a rising edge
    function automatic longint pick_time(input int cycles, input bit near_edge);
        longint t;
        if (near_edge) begin
            t = next_edge($time + MinGap) + Period * uniform(0, cycles - 1);
            t = uniform(0, 1) ? t + uniform(MinGap, 3000) : t - uniform(MinGap, 3000);
        end else begin
            t = $time + uniform(MinGap, Period * cycles);
        end
        pick_time = legal(t);
    endfunction

    task automatic wait_until(input longint t);
        #(t - $time);
        last_change = t;
        if (edge_distance(t) < 5000) near_edge_changes++;
    endtask

    task automatic release_clear(input bit near_edge);
        if (uniform(0, 1)) begin
            wait_until(pick_time(2, near_edge));
            pd = 1'b0;
            wait_until(pick_time(2, near_edge));
            rst_n = 1'b1;
        end else begin
            wait_until(pick_time(2, near_edge));
            rst_n = 1'b1;
            wait_until(pick_time(2, near_edge));
            pd = 1'b0;
        end
    endtask

    // Pulse width: a fraction of a nanosecond up to a few clocks
    task automatic pulse(input bit on_pd, input bit near_edge);
        longint width;
        wait_until(pick_time(3, near_edge));
        if (on_pd) pd = 1'b1;
        else rst_n = 1'b0;
        width = uniform(0, 2) == 0 ? uniform(MinGap, 5000) : uniform(MinGap, Period * 4);
        if (width < Period / 10) short_pulses++;
        wait_until(legal($time + width));
        if (on_pd) pd = 1'b0;
        else rst_n = 1'b1;
    endtask

    task automatic hold(input int cycles);
        wait_until(pick_time(cycles, 1'b0));
    endtask

    // Clock stopped for up to 40 clocks, alone or with a release or a pulse during the stop.
    // flag_valid must hold its level without a clock, and it is compared before the restart.
    task automatic stop_clock();
        longint stopped_at;
        #(pick_time(4, 1'b0) - $time);
        clock_stopped = 1'b1;
        stopped_at = $time;
        if (!clear && !expected) stops_while_counting++;
        if (expected) stops_while_valid++;

        case (uniform(0, 3))
            0: release_clear(uniform(0, 1));
            1: pulse(1'b1, uniform(0, 1));
            2: pulse(1'b0, uniform(0, 1));
            default: ;
        endcase
        #(pick_time(uniform(0, 1) ? uniform(ValidEdges, 40) : uniform(1, 40), 1'b0) - $time);

        if (!clear && !expected && $time - stopped_at >= ValidEdges * Period) long_stops_blanked++;
        compare();
        clock_stopped = 1'b0;
    endtask

    int uncovered;

    initial begin
        #(Period * 2);
        for (int step = 0; step < Steps; step++) begin
            case (uniform(0, 10))
                0, 1, 2: begin
                    release_clear(uniform(0, 1));
                    hold(uniform(0, 3) == 0 ? uniform(20, 60) : uniform(1, 20));
                end
                3, 4: pulse(1'b1, uniform(0, 1));
                5, 6: pulse(1'b0, uniform(0, 1));
                7: begin
                    wait_until(pick_time(20, uniform(0, 1)));
                    pd = 1'b1;
                end
                8: begin
                    wait_until(pick_time(20, uniform(0, 1)));
                    rst_n = 1'b0;
                end
                10: stop_clock();
                default: begin
                    wait_until(pick_time(10, uniform(0, 1)));
                    pd = 1'b1;
                    wait_until(pick_time(2, uniform(0, 1)));
                    rst_n = 1'b0;
                    wait_until(pick_time(2, uniform(0, 1)));
                    pd = 1'b0;
                    wait_until(pick_time(2, uniform(0, 1)));
                    rst_n = 1'b1;
                end
            endcase
        end
        #(Period * 2);

        $display("coverage: valid rises %0d, clears while counting %0d, clears while valid %0d",
                 valid_rises, clears_while_counting, clears_while_valid);
        $display("coverage: long valid runs %0d, short pulses %0d, changes near an edge %0d",
                 long_valid_runs, short_pulses, near_edge_changes);
        $display("coverage: clock stops while counting %0d, while valid %0d, releases while stopped %0d",
                 stops_while_counting, stops_while_valid, releases_while_stopped);
        $display("coverage: clears of a valid flag while stopped %0d, stops of 18 clocks or more after a release %0d",
                 clears_while_stopped_valid, long_stops_blanked);
        // Summed into an int, since a sum of one-bit compares is one bit wide in $display
        uncovered = (valid_rises == 0) + (clears_while_counting == 0) + (clears_while_valid == 0)
                    + (long_valid_runs == 0) + (short_pulses == 0) + (near_edge_changes == 0)
                    + (stops_while_counting == 0) + (stops_while_valid == 0) + (releases_while_stopped == 0)
                    + (clears_while_stopped_valid == 0) + (long_stops_blanked == 0);
        $display("nowel_seq_tb summary: checks %0d mismatches %0d uncovered %0d", checks, mismatches, uncovered);
        $finish;
    end

endmodule
