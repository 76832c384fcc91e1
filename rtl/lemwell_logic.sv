module lemwell_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       we_sel,
    input  logic       comp,
    input  logic       ce_rail,
    input  logic       x_limit,
    input  logic       out_rail,
    output logic       we_hi,
    output logic       we_on,
    output logic       ce_on,
    output logic       re_on,
    output logic [5:0] trim,
    output logic       half,
    output logic       cal_done,
    output logic       overload
);

    // calibration schedule, in cycles after the synchronised reset release
    localparam int FIRST_SEARCH  = 3;
    localparam int SECOND_SELECT = FIRST_SEARCH + 12;
    localparam int SECOND_SEARCH = SECOND_SELECT + 4;
    localparam int CLOSE_START   = SECOND_SEARCH + 12;
    localparam int SETTLE_CYCLES = 4;
    localparam logic [5:0] MID_CODE = 6'b100000;
    localparam int OVERLOAD_SAMPLES = 4;

    typedef enum logic [2:0] {CALIBRATE, CLOSING, RUN, SETTLE} phase_t;

    logic [1:0] reset_sync;
    logic       ready;
    logic [1:0] select_sync;
    logic       selected;
    logic       comp_sampled;
    phase_t     phase;
    logic [5:0] count;
    logic [5:0] code_hi;
    logic [5:0] code_lo;
    logic [2:0] detector_meta;
    logic [2:0] detector_sync;
    logic       detected;
    logic [OVERLOAD_SAMPLES-2:0] detected_history;

    // reset release and WE_SEL synchronisers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else reset_sync <= {reset_sync[0], 1'b1};
    end
    assign ready = reset_sync[1];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) select_sync <= 2'b00;
        else select_sync <= {select_sync[0], we_sel};
    end
    assign selected = select_sync[1];

    // detector synchronisers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            detector_meta <= '0;
            detector_sync <= '0;
        end else begin
            detector_meta <= {ce_rail, x_limit, out_rail};
            detector_sync <= detector_meta;
        end
    end
    assign detected = |detector_sync;

    // overload filter: four equal samples in a row set or clear the flag
    always_ff @(posedge clk or negedge ready) begin
        if (!ready) begin
            detected_history <= '0;
            overload         <= 1'b0;
        end else begin
            detected_history <= {detected_history[OVERLOAD_SAMPLES-3:0], detected};
            if (&{detected_history, detected}) overload <= 1'b1;
            else if (!(|{detected_history, detected})) overload <= 1'b0;
        end
    end

    // comp is asynchronous and is registered once here, because trim bits that sampled it apart could disagree.
    // a code set on one edge is sampled on the next and decided on the edge after.
    always_ff @(posedge clk or negedge ready) begin
        if (!ready) comp_sampled <= 1'b0;
        else comp_sampled <= comp;
    end

    // search step within a 12-cycle window: odd steps read the comparator
    function automatic logic [5:0] decide(input logic [5:0] code, input logic [3:0] step, input logic above);
        logic [2:0] bit_index;
        logic [5:0] next;
        bit_index = 3'd5 - 3'(step >> 1);
        next = code;
        if (above) next[bit_index] = 1'b0;
        if (bit_index != 3'd0) next[bit_index - 3'd1] = 1'b1;
        return next;
    endfunction

    always_ff @(posedge clk or negedge ready) begin
        if (!ready) begin
            phase    <= CALIBRATE;
            count    <= '0;
            we_hi    <= 1'b0;
            we_on    <= 1'b0;
            ce_on    <= 1'b0;
            re_on    <= 1'b0;
            trim     <= MID_CODE;
            half     <= 1'b1;
            code_hi  <= MID_CODE;
            code_lo  <= MID_CODE;
            cal_done <= 1'b0;
        end else begin
            case (phase)
                CALIBRATE: begin
                    count <= count + 6'd1;

                    // unselected state first, then the selected one
                    if (count == 6'd0) begin
                        we_hi <= ~selected;
                        trim  <= MID_CODE;
                    end else if (count == 6'(SECOND_SELECT)) begin
                        we_hi <= ~we_hi;
                        trim  <= MID_CODE;
                    end

                    if (count >= 6'(FIRST_SEARCH) && count < 6'(SECOND_SELECT) && count[0] == 1'b0)
                        trim <= decide(trim, 4'(count - 6'(FIRST_SEARCH)), comp_sampled);
                    if (count >= 6'(SECOND_SEARCH) && count < 6'(CLOSE_START) && count[0] == 1'b0)
                        trim <= decide(trim, 4'(count - 6'(SECOND_SEARCH)), comp_sampled);

                    // store each result on its last decision
                    if (count == 6'(SECOND_SELECT - 1) || count == 6'(CLOSE_START - 1)) begin
                        if (we_hi) code_hi <= decide(trim, 4'd11, comp_sampled);
                        else code_lo <= decide(trim, 4'd11, comp_sampled);
                    end

                    // the extra half step rounds the search and leaves with it
                    if (count == 6'(CLOSE_START - 1)) begin
                        half  <= 1'b0;
                        phase <= CLOSING;
                        count <= '0;
                    end
                end

                // force switch, CE switch, then the RE sense
                CLOSING: begin
                    count <= count + 6'd1;
                    if (count == 6'd0) we_on <= 1'b1;
                    if (count == 6'd1) ce_on <= 1'b1;
                    if (count == 6'd2) begin
                        re_on    <= 1'b1;
                        cal_done <= 1'b1;
                        phase    <= RUN;
                    end
                end

                // a change of WE_SEL opens the whole cell at once and drops CAL_DONE on the same edge
                RUN: begin
                    if (selected != we_hi) begin
                        cal_done <= 1'b0;
                        we_on <= 1'b0;
                        ce_on <= 1'b0;
                        re_on <= 1'b0;
                        we_hi <= selected;
                        trim  <= selected ? code_hi : code_lo;
                        count <= '0;
                        phase <= SETTLE;
                    end
                end

                SETTLE: begin
                    count <= count + 6'd1;
                    if (count == 6'(SETTLE_CYCLES - 1)) begin
                        count <= '0;
                        phase <= CLOSING;
                    end
                end

                default: phase <= CALIBRATE;
            endcase
        end
    end

endmodule
