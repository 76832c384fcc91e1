`timescale 1ns / 1ps

module lemwell_logic_tb;

    localparam real PERIOD_NS = 1000.0;
    localparam real STEP = 30e-9;
    localparam real COMPARATOR_DELAY_NS = 250.0;
    localparam int CYCLE_LIMIT = 40;
    localparam int GRID_CASES = 260;
    localparam int RANDOM_CASES = 120;
    localparam int OVERLOAD_EDGES = 6;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic we_sel = 1'b1;
    logic comp = 1'b0;
    logic ce_rail = 1'b0;
    logic x_limit = 1'b0;
    logic out_rail = 1'b0;
    logic we_hi, we_on, ce_on, re_on, half, cal_done, overload;
    logic [5:0] trim;

    lemwell_logic dut (.*);

    int failures = 0;
    integer seed = 20261;

    always #(PERIOD_NS / 2) clk = ~clk;

    // readout model: OUT - VREF = Rt * (I_dac - offset), with the standing source at 32 units
    // while half is asserted and at 31.5 units after it
    real offset_hi = 0.0;
    real offset_lo = 0.0;
    real transimpedance = 100e3;
    real comparator_offset = 0.0;
    real out_above_vref;

    always @* begin
        out_above_vref = transimpedance * (STEP * (real'(trim) - (half ? 32.0 : 31.5)) - (we_hi ? offset_hi : offset_lo));
        comp <= #(COMPARATOR_DELAY_NS) (out_above_vref > comparator_offset);
    end

    function automatic void check(input bit condition, input string message);
        if (!condition) begin
            failures++;
            $display("FAIL at %.1f us: %s", $realtime / 1000.0, message);
        end
    endfunction

    // the code whose residual in operation is smallest, for the offset that the comparator sees
    function automatic int nearest_code(input real offset);
        real seen, best;
        int found;
        seen = offset + comparator_offset / transimpedance;
        found = 0;
        best = 1.0;
        for (int code = 0; code < 64; code++)
            if ((seen - STEP * (code - 31.5)) ** 2 < best) begin
                best = (seen - STEP * (code - 31.5)) ** 2;
                found = code;
            end
        return found;
    endfunction

    // a case that sits on a threshold has two nearest codes, so it is moved 2 nA off it
    function automatic real clear_of_ties(input real offset);
        real position, distance;
        position = (offset + comparator_offset / transimpedance) / STEP;
        distance = position - $floor(position + 0.5);
        if (distance < 0.05 && distance > -0.05) return offset + 2e-9;
        return offset;
    endfunction

    // edges of the clock, and the edges on which OVERLOAD last rose and fell
    int edge_count = 0;
    int overload_rose = -1;
    int overload_fell = -1;
    bit filter_running = 1'b0;

    always @(posedge clk) edge_count++;
    always @(posedge overload) overload_rose = edge_count;
    always @(negedge overload) overload_fell = edge_count;

    // sequencing monitor, sampled mid-cycle and on every reset edge
    logic previous_we_on = 1'b0, previous_ce_on = 1'b0, previous_re_on = 1'b0;
    logic previous_we_hi = 1'b0;
    logic [5:0] previous_trim = '0;

    task automatic watch;
        int rising;
        rising = (we_on && !previous_we_on) + (ce_on && !previous_ce_on) + (re_on && !previous_re_on);
        check(!(ce_on && !we_on) && !(re_on && !ce_on), "switches closed out of order");
        check(rising <= 1, "two switches closed on one edge");
        check(!(ce_on && !previous_ce_on && !previous_we_on), "CE closed before WE force");
        check(!(re_on && !previous_re_on && !previous_ce_on), "RE sense closed before CE");
        check(!(half && (we_on || ce_on || re_on)), "a switch is closed during a search");
        check(rst_n || !(we_on || ce_on || re_on), "a switch is closed in reset");
        check(cal_done === (we_on && ce_on && re_on), "CAL_DONE does not match a closed cell");
        check(filter_running || overload === 1'b0, "OVERLOAD with every detector clear");
        if (trim !== previous_trim || we_hi !== previous_we_hi)
            check(!(we_on || ce_on || re_on), "code or WE state moved with the cell closed");
        if ((previous_we_on && !we_on) || (previous_ce_on && !ce_on) || (previous_re_on && !re_on))
            check(!(we_on || ce_on || re_on), "cell opened one switch at a time");
        previous_we_on = we_on;
        previous_ce_on = ce_on;
        previous_re_on = re_on;
        previous_we_hi = we_hi;
        previous_trim = trim;
    endtask

    always @(negedge clk) watch();
    always @(negedge rst_n) #1 watch();

    task automatic wait_edges(input int edges);
        repeat (edges) @(posedge clk);
    endtask

    // release mid-cycle, as the asynchronous pin can; returns the edges up to CAL_DONE or -1
    task automatic release_reset(output int edges);
        @(posedge clk);
        #(PERIOD_NS / 4) rst_n = 1'b1;
        edges = 0;
        while (cal_done !== 1'b1 && edges <= 2 * CYCLE_LIMIT) begin
            @(posedge clk);
            #1;
            edges++;
        end
        if (cal_done !== 1'b1) edges = -1;
    endtask

    task automatic hold_reset(input int cycles);
        #(PERIOD_NS / 3) rst_n = 1'b0;
        wait_edges(cycles);
    endtask

    // toggle WE_SEL in operation and follow the cell through the change
    task automatic change_state(input logic select, input int expected);
        int cycles;
        we_sel = select;
        cycles = 0;
        while (we_hi !== select && cycles < 10) begin
            @(posedge clk);
            #1;
            cycles++;
        end
        check(we_hi === select, $sformatf("WE state did not follow WE_SEL %0d", select));
        check(cal_done === 1'b0, "CAL_DONE high on the edge that opened the cell");
        check(!(we_on || ce_on || re_on), "cell not open when the WE state changed");
        check(trim == expected, $sformatf("code %0d after the change to WE_SEL %0d, expected %0d", trim, select, expected));
        cycles = 0;
        while (!(we_on && ce_on && re_on) && cycles < 20) begin
            @(posedge clk);
            #1;
            cycles++;
        end
        check(we_on && ce_on && re_on, $sformatf("cell not closed again after the change to WE_SEL %0d", select));
        check(trim == expected, "code moved while the cell closed");
    endtask

    // one calibration with the given offsets, an optional reset at the given edge after the release,
    // then both WE_SEL changes; returns the stored codes as {hi, lo}
    task automatic run_case(input real new_offset_hi, input real new_offset_lo, input logic select,
                            input int reset_edge, output logic [11:0] codes);
        int edges, expected_hi, expected_lo;
        logic first_state;
        logic [5:0] selected_code, other_code;
        offset_hi = new_offset_hi;
        offset_lo = new_offset_lo;
        expected_hi = nearest_code(offset_hi);
        expected_lo = nearest_code(offset_lo);
        we_sel = select;
        hold_reset(3);

        if (reset_edge > 0) begin
            @(posedge clk);
            #(PERIOD_NS / 4) rst_n = 1'b1;
            wait_edges(reset_edge);
            hold_reset(2);
        end

        fork
            release_reset(edges);
            begin
                wait_edges(8);
                first_state = we_hi;
            end
        join
        check(first_state === !select, $sformatf("first search in WE state %0d with WE_SEL %0d", first_state, select));
        check(edges > 0 && edges <= CYCLE_LIMIT, $sformatf("CAL_DONE %0d edges after the release", edges));
        check(we_hi === select, "selected state not in force at CAL_DONE");
        check(we_on && ce_on && re_on && !half, "cell not closed at CAL_DONE");
        check(trim == (select ? expected_hi : expected_lo),
              $sformatf("code %0d at CAL_DONE in state %0d, expected %0d (offsets %.1f and %.1f nA)",
                        trim, select, select ? expected_hi : expected_lo, offset_hi * 1e9, offset_lo * 1e9));
        selected_code = trim;

        wait_edges(3);
        change_state(!select, select ? expected_lo : expected_hi);
        other_code = trim;
        codes = select ? {selected_code, other_code} : {other_code, selected_code};

        wait_edges(3);
        change_state(select, select ? expected_hi : expected_lo);
        wait_edges(2);
    endtask

    // detectors change mid-cycle, so each pattern is seen by exactly the given number of edges
    task automatic hold_detectors(input logic [2:0] pattern, input int edges);
        {ce_rail, x_limit, out_rail} = pattern;
        wait_edges(edges);
        #(PERIOD_NS / 2);
    endtask

    task automatic expect_flag(input logic level, input int expected_edge, input string message);
        int seen;
        seen = level ? overload_rose : overload_fell;
        check(overload === level && seen == expected_edge,
              $sformatf("%s: OVERLOAD %b, changed at edge %0d, expected %b at edge %0d",
                        message, overload, seen, level, expected_edge));
    endtask

    // overload filter on a calibrated logic, every detector alone and all of them together
    task automatic filter_case(input logic [2:0] pattern);
        int start;
        @(posedge clk);
        #(PERIOD_NS / 2);

        // three samples are a glitch
        start = overload_rose;
        hold_detectors(pattern, 3);
        hold_detectors(3'b000, 8);
        check(overload === 1'b0 && overload_rose == start, $sformatf("three samples of %b set OVERLOAD", pattern));

        // four set it
        start = edge_count;
        hold_detectors(pattern, 4);
        hold_detectors(pattern, 4);
        expect_flag(1'b1, start + OVERLOAD_EDGES, $sformatf("four samples of %b", pattern));

        // three clear ones are a glitch, four clear it
        start = overload_fell;
        hold_detectors(3'b000, 3);
        hold_detectors(pattern, 8);
        check(overload === 1'b1 && overload_fell == start, $sformatf("three clear samples after %b released OVERLOAD", pattern));
        start = edge_count;
        hold_detectors(3'b000, 4);
        hold_detectors(3'b000, 4);
        expect_flag(1'b0, start + OVERLOAD_EDGES, $sformatf("four clear samples after %b", pattern));
    endtask

    task automatic filter_cases;
        int start;
        logic [11:0] clean_codes;
        filter_running = 1'b1;
        run_case(0.0, 0.0, 1'b1, 0, clean_codes);
        for (int index = 0; index < 3; index++) filter_case(3'b001 << index);
        filter_case(3'b111);

        // two detectors in turn, four samples with one of them set
        start = edge_count;
        hold_detectors(3'b100, 2);
        hold_detectors(3'b001, 2);
        hold_detectors(3'b000, 8);
        expect_flag(1'b0, start + 4 + OVERLOAD_EDGES, "two detectors in turn");
        check(overload_rose == start + OVERLOAD_EDGES, "two detectors in turn did not set OVERLOAD");

        // reset clears the flag at once
        hold_detectors(3'b010, 8);
        check(overload === 1'b1, "OVERLOAD not set before the reset");
        #(PERIOD_NS / 4) rst_n = 1'b0;
        #1;
        check(overload === 1'b0, "OVERLOAD held in reset");
        hold_detectors(3'b000, 2);
        filter_running = 1'b0;
    endtask

    initial begin
        #(200 * PERIOD_NS * (GRID_CASES + 2 * RANDOM_CASES + 10));
        $fatal(1, "logic bench did not finish");
    end

    initial begin
        logic [11:0] clean, interrupted;
        real offset_a, offset_b;
        int reset_edge;

        // grid across the trim range and beyond, the two states swept in opposite directions
        for (int index = 0; index < GRID_CASES; index++) begin
            comparator_offset = 1e-6 * $dist_uniform(seed, -1500, 1500);
            transimpedance = 1e3 * $dist_uniform(seed, 87, 113);
            offset_a = clear_of_ties(-1.3e-6 + index * 10.1e-9);
            offset_b = clear_of_ties(1.3e-6 - index * 10.1e-9);
            run_case(offset_a, offset_b, index % 2, 0, clean);
        end

        // random offsets, each run again with a reset in the middle of a search
        for (int index = 0; index < RANDOM_CASES; index++) begin
            comparator_offset = 1e-6 * $dist_uniform(seed, -1500, 1500);
            transimpedance = 1e3 * $dist_uniform(seed, 87, 113);
            offset_a = clear_of_ties(1e-12 * $dist_uniform(seed, -1200000, 1200000));
            offset_b = clear_of_ties(1e-12 * $dist_uniform(seed, -1200000, 1200000));
            reset_edge = $dist_uniform(seed, 4, 33);
            run_case(offset_a, offset_b, index % 2, 0, clean);
            run_case(offset_a, offset_b, index % 2, reset_edge, interrupted);
            check(interrupted === clean, $sformatf("codes %h after a reset at edge %0d, %h without", interrupted, reset_edge, clean));
        end

        filter_cases();

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
