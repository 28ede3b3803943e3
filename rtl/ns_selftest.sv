// ---------------------------------------------------------------------------
// rtl/ns_selftest.sv  March C- self-test controller and input multiplexer
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module ns_selftest #(
    parameter int unsigned BACKGROUNDS = 4
) (
    input  logic       clk,
    input  logic       start,

    // functional pins
    input  logic       ce_in,
    input  logic       we_in,
    input  logic [3:0] a_in,
    input  logic [7:0] d_in,

    // macro side
    output logic       ce,
    output logic       we,
    output logic [3:0] a,
    output logic [7:0] d,
    input  logic [7:0] q,

    // result
    output logic       pass,
    output logic       fail,
    output logic [3:0] fail_addr
);

    if (BACKGROUNDS < 1 || BACKGROUNDS > 4) begin : g_background_range
        $error("ns_selftest: BACKGROUNDS must lie between 1 and 4");
    end

    // ---------------------------------------------------------------- March C- table
    // Element 0 writes the background, 1 to 4 read then write, 5 reads.
    localparam int LAST_ELEMENT = 5;

    function automatic logic element_down(input logic [2:0] element);
        return element == 3'd3 || element == 3'd4;
    endfunction

    function automatic logic element_reads(input logic [2:0] element);
        return element != 3'd0;
    endfunction

    function automatic logic element_writes(input logic [2:0] element);
        return element != 3'd5;
    endfunction

    function automatic logic element_value(input logic [2:0] element);
        return element == 3'd2 || element == 3'd4;
    endfunction

    function automatic logic element_write_value(input logic [2:0] element);
        return element == 3'd1 || element == 3'd3;
    endfunction

    // ---------------------------------------------------------------- data backgrounds
    // A '0' of the March is the background word and a '1' its inverse.
    localparam logic [1:0] LAST_BACKGROUND = 2'(BACKGROUNDS - 1);

    function automatic logic [7:0] background_word(input logic [1:0] background);
        case (background)
            2'd0:    return 8'h00;
            2'd1:    return 8'h55;
            2'd2:    return 8'h33;
            default: return 8'h0F;
        endcase
    endfunction

    function automatic logic [7:0] march_word(input logic [1:0] background, input logic value);
        return background_word(background) ^ {8{value}};
    endfunction

    // ---------------------------------------------------------------- sequencer
    typedef enum logic [1:0] {IDLE, RUN, DRAIN, DONE} state_t;

    state_t     state;
    logic [1:0] background;
    logic [2:0] element;
    logic [3:0] address;
    logic       write_step;
    logic [1:0] drain;

    logic       test_ce, test_we;
    logic [3:0] test_a;
    logic [7:0] test_d;

    // Reads in flight: stage 1 holds the read the macro samples at the next
    // edge, stage 2 the read whose Q is compared at the next edge.
    logic       check1_valid, check2_valid;
    logic       check1_value, check2_value;
    logic [1:0] check1_background, check2_background;
    logic [3:0] check1_addr,  check2_addr;

    logic       failed;

    wire  last_step    = !element_reads(element) || write_step || !element_writes(element);
    wire  last_address = element_down(element) ? address == 4'd0 : address == 4'd15;
    wire  read_step    = element_reads(element) && !write_step;

    // An X or Z on any bit of Q is a wrong read.
    wire  mismatch     = check2_valid && q !== march_word(check2_background, check2_value);

    always_ff @(posedge clk) begin
        if (!start) begin
            state             <= IDLE;
            background        <= 2'd0;
            element           <= 3'd0;
            address           <= 4'd0;
            write_step        <= 1'b0;
            drain             <= 2'd0;
            test_ce           <= 1'b0;
            test_we           <= 1'b0;
            test_a            <= 4'd0;
            test_d            <= 8'd0;
            check1_valid      <= 1'b0;
            check2_valid      <= 1'b0;
            check1_value      <= 1'b0;
            check2_value      <= 1'b0;
            check1_background <= 2'd0;
            check2_background <= 2'd0;
            check1_addr       <= 4'd0;
            check2_addr       <= 4'd0;
            failed            <= 1'b0;
            pass              <= 1'b0;
            fail              <= 1'b0;
            fail_addr         <= 4'd0;
        end else begin
            // compare
            check2_valid      <= check1_valid;
            check2_value      <= check1_value;
            check2_background <= check1_background;
            check2_addr       <= check1_addr;
            if (mismatch && !failed) begin
                failed    <= 1'b1;
                fail_addr <= check2_addr;
            end

            // launch
            check1_valid <= 1'b0;
            case (state)
                IDLE: begin
                    state      <= RUN;
                    background <= 2'd0;
                    element    <= 3'd0;
                    address    <= 4'd0;
                end

                RUN: begin
                    test_ce           <= 1'b1;
                    test_we           <= !read_step;
                    test_a            <= address;
                    test_d            <= read_step ? 8'd0 : march_word(background, element_write_value(element));
                    check1_valid      <= read_step;
                    check1_value      <= element_value(element);
                    check1_background <= background;
                    check1_addr       <= address;

                    if (last_step) begin
                        write_step <= 1'b0;
                        if (last_address) begin
                            if (element != 3'(LAST_ELEMENT)) begin
                                element <= element + 3'd1;
                                address <= element_down(element + 3'd1) ? 4'd15 : 4'd0;
                            end else if (background != LAST_BACKGROUND) begin
                                background <= background + 2'd1;
                                element    <= 3'd0;
                                address    <= 4'd0;
                            end else begin
                                state <= DRAIN;
                                drain <= 2'd0;
                            end
                        end else begin
                            address <= element_down(element) ? address - 4'd1 : address + 4'd1;
                        end
                    end else begin
                        write_step <= 1'b1;
                    end
                end

                DRAIN: begin
                    test_ce <= 1'b0;
                    test_we <= 1'b0;
                    drain   <= drain + 2'd1;
                    if (drain == 2'd2) state <= DONE;
                end

                DONE: begin
                    pass <= !failed;
                    fail <= failed;
                end
            endcase
        end
    end

    // ---------------------------------------------------------------- input multiplexer
    // The functional pins reach the macro while START is low.
    assign ce = start ? test_ce : ce_in;
    assign we = start ? test_we : we_in;
    assign a  = start ? test_a  : a_in;
    assign d  = start ? test_d  : d_in;

endmodule
