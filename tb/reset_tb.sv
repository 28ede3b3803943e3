// ---------------------------------------------------------------------------
// tb/reset_tb.sv  power-up reset test of the self-test controller
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module reset_tb;

    localparam int IDLE_CYCLES = 8;
    localparam int EDGE_LIMIT  = 1400;
    localparam int HELD_CYCLES = 2;
    localparam int WIDTH       = 20;

    logic       clk   = 1'b0;
    logic       start = 1'bx;
    logic       ce_in = 1'bx;
    logic       we_in = 1'bx;
    logic [3:0] a_in  = 'x;
    logic [7:0] d_in  = 'x;
    logic [7:0] q     = 'x;

    logic       ce, we, pass, fail;
    logic [3:0] a, fail_addr;
    logic [7:0] d;

    ns_selftest dut (.*);

    always #10 clk = ~clk;

    // ---------------------------------------------------------------- macro model
    // Words are written at the rising edge and read out 3 ns after it. Q
    // starts unknown and is defined from the first read of a written word.
    logic [7:0] memory [16];

    always @(posedge clk) begin
        if (ce === 1'b1 && we === 1'b1)
            memory[a] <= d;
        else if (ce === 1'b1 && we === 1'b0)
            q <= #3 memory[a];
    end

    // ---------------------------------------------------------------- output check
    // Every output bit is checked on its own, and a bit is counted once
    // however many samples find it unknown.
    wire [WIDTH-1:0] outputs = {ce, we, a, d, pass, fail, fail_addr};
    logic [WIDTH-1:0] unknown = '0;
    int samples = 0;

    function automatic string bit_name(input int index);
        if (index == 19) return "ce";
        if (index == 18) return "we";
        if (index >= 14) return $sformatf("a[%0d]", index - 14);
        if (index >= 6)  return $sformatf("d[%0d]", index - 6);
        if (index == 5)  return "pass";
        if (index == 4)  return "fail";
        return $sformatf("fail_addr[%0d]", index);
    endfunction

    task automatic check(input string moment);
        samples++;
        for (int index = 0; index < WIDTH; index++) begin
            if (outputs[index] === 1'bx || outputs[index] === 1'bz) begin
                if (!unknown[index])
                    $display("reset_tb: %s is %b %s at %0t", bit_name(index),
                             outputs[index], moment, $time);
                unknown[index] = 1'b1;
            end
        end
    endtask

    // ---------------------------------------------------------------- sequence
    int count;
    int edges;

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // power-up with START and the functional pins unknown
        repeat (2) @(posedge clk);

        // START low for two edges
        @(negedge clk);
        start = 1'b0;
        repeat (2) @(posedge clk);

        // functional pins driven, START held low
        for (int cycle = 0; cycle < IDLE_CYCLES; cycle++) begin
            @(negedge clk);
            ce_in = cycle[0];
            we_in = cycle[1];
            a_in  = 4'(cycle * 5);
            d_in  = 8'(8'h96 ^ (cycle * 37));
            #1 check("after the inputs moved");
            @(posedge clk);
            #1 check("after a rising edge");
        end

        // START high, with the functional pins unknown so that any of them
        // reaching an output is counted
        @(negedge clk);
        start = 1'b1;
        ce_in = 1'bx;
        we_in = 1'bx;
        a_in  = 'x;
        d_in  = 'x;
        #1 check("after START rose");
        edges = 0;
        while (pass !== 1'b1 && fail !== 1'b1) begin
            if (edges == EDGE_LIMIT)
                $fatal(1, "reset_tb: no PASS or FAIL within %0d edges", EDGE_LIMIT);
            @(posedge clk);
            edges++;
            #1 check("after a rising edge");
            @(negedge clk);
            #1 check("half a cycle after a rising edge");
        end
        if (fail === 1'b1)
            $fatal(1, "reset_tb: FAIL at address %0d on a fault-free macro model", fail_addr);
        $display("reset_tb: PASS after %0d edges", edges);

        // result held
        repeat (HELD_CYCLES) begin
            @(posedge clk);
            #1 check("after a rising edge");
            @(negedge clk);
            #1 check("half a cycle after a rising edge");
        end

        count = 0;
        for (int index = 0; index < WIDTH; index++) count += unknown[index];
        $display("reset_tb: %0d samples checked", samples);
        $display("logic.unknown_outputs = %0d", count);
        $finish;
    end

endmodule
