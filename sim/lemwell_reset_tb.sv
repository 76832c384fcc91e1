`timescale 1ns / 1ps

module lemwell_reset_tb;

    localparam real PERIOD_NS = 1000.0;
    localparam int CYCLE_LIMIT = 40;

    logic clk = 1'b0;
    logic rst_n = 1'bx;
    logic we_sel = 1'bx;
    logic comp = 1'bx;
    logic ce_rail = 1'bx;
    logic x_limit = 1'bx;
    logic out_rail = 1'bx;
    logic we_hi, we_on, ce_on, re_on, half, cal_done, overload;
    logic [5:0] trim;

    lemwell_logic dut (.*);

    int unknowns = 0;

    always #(PERIOD_NS / 2) clk = ~clk;

    function automatic void known(input logic value, input string name, input string moment);
        if ($isunknown(value)) begin
            unknowns++;
            $display("%s unknown %s", name, moment);
        end
    endfunction

    function automatic void sequencing_known(input string moment);
        known(we_on, "we_on", moment);
        known(ce_on, "ce_on", moment);
        known(re_on, "re_on", moment);
        known(half, "half", moment);
        known(cal_done, "cal_done", moment);
    endfunction

    function automatic void all_known(input string moment);
        sequencing_known(moment);
        known(we_hi, "we_hi", moment);
        known(overload, "overload", moment);
        for (int index = 0; index < 6; index++)
            known(trim[index], $sformatf("trim[%0d]", index), moment);
    endfunction

    initial begin
        int edges;

        #(PERIOD_NS / 4) rst_n = 1'b0;

        // the reset is asynchronous, so the outputs are checked before the first clock edge and again after a few
        #(PERIOD_NS / 8);
        all_known("before the first clock edge in reset");
        repeat (4) @(posedge clk);
        #(PERIOD_NS / 4);
        all_known("after four clock edges in reset");

        // we_hi, trim and overload follow WE_SEL, comp and the detectors, so with those unknown only the sequencing outputs are checked,
        // and only up to CAL_DONE: after it an unknown WE_SEL could open the cell
        rst_n = 1'b1;
        edges = 0;
        while (cal_done !== 1'b1 && edges < CYCLE_LIMIT) begin
            @(posedge clk);
            #(PERIOD_NS / 4);
            edges++;
            sequencing_known($sformatf("%0d clock edges after the release", edges));
        end

        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
