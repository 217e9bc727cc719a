`timescale 1ps / 1fs

module reset_tb;

    localparam real HalfPeriod = 1.0e12 / 1.5e9 / 2.0;

    logic        ck1g5 = 1'b0;
    logic        ck750 = 1'b0;
    logic        rst_n;
    logic        clocks_on = 1'b0;
    logic [3:0]  din_even = '0;
    logic [3:0]  din_odd = '0;
    logic [3:0]  din_err = '0;
    logic [3:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0;
    logic        reg_we = 1'b0;

    wire  [3:0]  ctle_code;
    wire  [5:0]  tap_code;
    wire  [5:0]  err_code;
    wire         idle;
    wire  [15:0] word;
    wire  [15:0] reg_rdata;

    int unknowns = 0;

    rx_logic dut (
        .ck1g5     (ck1g5),
        .ck750     (ck750),
        .rst_n     (rst_n),
        .din_even  (din_even),
        .din_odd   (din_odd),
        .din_err   (din_err),
        .ctle_code (ctle_code),
        .tap_code  (tap_code),
        .err_code  (err_code),
        .idle      (idle),
        .word      (word),
        .reg_addr  (reg_addr),
        .reg_wdata (reg_wdata),
        .reg_we    (reg_we),
        .reg_rdata (reg_rdata)
    );

    // both clocks change in one process, so their shared edges fall in one time step
    initial begin
        wait (clocks_on);
        forever begin
            #(HalfPeriod);
            ck1g5 = ~ck1g5;
            if (ck1g5) ck750 = ~ck750;
        end
    end

    // deserialiser outputs change after each ck1g5 edge
    always @(posedge ck1g5) begin
        #50;
        din_even <= $urandom;
        din_odd  <= $urandom;
        din_err  <= $urandom;
    end

    function automatic int unknown_bits(input logic [63:0] value, input int width);
        int count = 0;
        for (int i = 0; i < width; i++) begin
            if ($isunknown(value[i])) count++;
        end
        return count;
    endfunction

    task automatic check(input string when);
        int found;
        found = unknown_bits(64'(ctle_code), 4) + unknown_bits(64'(tap_code), 6)
              + unknown_bits(64'(err_code), 6) + unknown_bits(64'(idle), 1)
              + unknown_bits(64'(word), 16);
        for (int address = 0; address < 16; address++) begin
            reg_addr = 4'(address);
            #1;
            found += unknown_bits(64'(reg_rdata), 16);
        end
        if (found != 0) $display("unknown output bits %0s: %0d", when, found);
        unknowns += found;
    endtask

    initial begin
        // rst_n goes from x to 0, which the asynchronous resets see as a falling edge
        #10 rst_n = 1'b0;
        #10 check("in reset before any clock edge");

        clocks_on = 1'b1;
        repeat (8) @(posedge ck750);
        #100 check("in reset with clocks running");

        @(negedge ck750) rst_n = 1'b1;
        repeat (8) @(posedge ck750);
        #100 check("after reset release");

        $display("reset_unknowns = %0d", unknowns);
        if (unknowns != 0) $fatal(1, "unknown outputs after reset");
        $finish;
    end

endmodule
