// -----------------------------------------------------------------------------
// tb_trim_reg_reset.sv    Reset test of trim_reg, strict on x and z
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tb_trim_reg_reset;

    localparam logic [4:0] NOMINAL_CODE = 5'd12;
    localparam logic [4:0] OTHER_CODE   = 5'd19;
    localparam realtime    HALF_PERIOD  = 5.0;

    logic       clk     = 1'b0;
    logic       running = 1'b0;
    logic       rst_n   = 1'b1;
    logic       load    = 1'b0;
    logic [4:0] data    = 5'd0;
    logic [4:0] trim;

    // load and data under reset, unknown and floating values included
    function automatic logic [5:0] stimulus(input int index);
        case (index)
            0:       return {1'b1, OTHER_CODE};
            1:       return {1'bx, OTHER_CODE};
            2:       return {1'b1, 5'bxxxxx};
            3:       return {1'bx, 5'bxxxxx};
            4:       return {1'b1, 5'bzzzzz};
            5:       return {1'b1, 5'd31};
            6:       return {1'b0, 5'd0};
            default: return {1'b1, 5'd0};
        endcase
    endfunction

    int failures = 0;
    int edges    = 0;

    trim_reg dut (
        .clk   (clk),
        .rst_n (rst_n),
        .load  (load),
        .data  (data),
        .trim  (trim)
    );

    // ---- clock -----------------------------------------------------------------

    always #(HALF_PERIOD) if (running) clk = ~clk;

    always @(posedge clk) edges++;

    // The clock is stopped low, after a falling edge, so no rising edge is
    // left pending.
    task automatic stop_clock();
        @(negedge clk);
        running = 1'b0;
    endtask

    // ---- checks ----------------------------------------------------------------

    task automatic check(input string label, input logic [4:0] expected);
        if ($isunknown(trim) || trim !== expected) begin
            failures++;
            $display("FAIL %s at %0t: trim = %b, expected %b", label, $time, trim, expected);
        end
    endtask

    task automatic check_no_edge(input string label, input int count);
        if (edges != count) begin
            failures++;
            $display("FAIL %s at %0t: %0d clock edges where none may be", label, $time, edges - count);
        end
    endtask

    // ---- sequence --------------------------------------------------------------

    initial begin : steps
        int count;

        $timeformat(-9, 0, " ns", 0);

        // before reset, trim is not judged
        #20;

        // asynchronous assertion, clock still
        count = edges;
        rst_n = 1'b0;
        #1;
        check("reset asserted with no clock edge", NOMINAL_CODE);
        check_no_edge("reset asserted with no clock edge", count);

        // clock, load and data moving under reset
        running = 1'b1;
        for (int index = 0; index < 8; index++) begin
            @(negedge clk);
            {load, data} = stimulus(index);
            @(posedge clk);
            #1;
            check($sformatf("held in reset, load = %b, data = %b", load, data), NOMINAL_CODE);
        end

        // release between edges, load low
        @(negedge clk);
        load  = 1'b0;
        data  = OTHER_CODE;
        rst_n = 1'b1;
        repeat (4) begin
            @(posedge clk);
            #1;
            check("hold after release with load low", NOMINAL_CODE);
        end

        // another code, then reset between edges
        @(negedge clk);
        load = 1'b1;
        @(posedge clk);
        #1;
        check("load before reset in operation", OTHER_CODE);
        @(negedge clk);
        load = 1'b0;
        #2;
        count = edges;
        rst_n = 1'b0;
        #1;
        check("reset asserted between running clock edges", NOMINAL_CODE);
        check_no_edge("reset asserted between running clock edges", count);

        // another code, then reset with the clock stopped
        @(negedge clk);
        rst_n = 1'b1;
        load  = 1'b1;
        @(posedge clk);
        #1;
        check("load before reset with clock stopped", OTHER_CODE);
        stop_clock();
        load = 1'b0;
        #20;
        count = edges;
        rst_n = 1'b0;
        #1;
        check("reset asserted with clock stopped", NOMINAL_CODE);
        #20;
        check("reset held with clock stopped", NOMINAL_CODE);
        check_no_edge("reset asserted with clock stopped", count);

        $display("reset_failures = %0d", failures);
        $finish;
    end

    // A hung sequence stops the run with no figure.
    initial begin : watchdog
        #10us;
        $fatal(1, "reset test did not finish in 10 us");
    end

endmodule
