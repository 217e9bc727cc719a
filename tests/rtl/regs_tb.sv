`timescale 1ps / 1fs

module regs_tb;

    localparam real HalfPeriod = 1.0e12 / 1.5e9 / 2.0;

    logic        ck1g5 = 1'b0;
    logic        ck750 = 1'b0;
    logic        rst_n;
    logic [3:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0;
    logic        reg_we = 1'b0;

    wire  [3:0]  ctle_code;
    wire  [5:0]  tap_code;
    wire  [5:0]  err_code;
    wire         idle;
    wire  [15:0] word;
    wire  [15:0] reg_rdata;

    int failures = 0;

    rx_logic dut (
        .ck1g5     (ck1g5),
        .ck750     (ck750),
        .rst_n     (rst_n),
        .din_even  (4'b0),
        .din_odd   (4'b0),
        .din_err   (4'b0),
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

    initial begin
        forever begin
            #(HalfPeriod);
            ck1g5 = ~ck1g5;
            if (ck1g5) ck750 = ~ck750;
        end
    end

    task automatic write_register(input int address, input int value);
        @(negedge ck750);
        reg_addr  = 4'(address);
        reg_wdata = 16'(value);
        reg_we    = 1'b1;
        @(negedge ck750);
        reg_we    = 1'b0;
    endtask

    task automatic expect_register(input string what, input int address, input int expected);
        int value;
        @(negedge ck750);
        reg_addr = 4'(address);
        #10 value = int'(reg_rdata);
        if (value != expected) begin
            $display("failed: %0s: register %0d reads %h, expected %h", what, address, value, expected);
            failures++;
        end
    endtask

    task automatic expect_true(input string what, input bit condition);
        if (!condition) begin
            $display("failed: %0s", what);
            failures++;
        end
    endtask

    initial begin
        #10 rst_n = 1'b0;
        repeat (4) @(posedge ck750);
        @(negedge ck750) rst_n = 1'b1;
        repeat (4) @(posedge ck750);

        // reset values
        expect_register("control at reset", 0, 16'h0000);
        expect_register("status at reset", 1, 16'h0000);
        expect_register("manual codes at reset", 2, 16'h0000);
        expect_register("codes at reset", 3, 16'h0000);
        expect_register("PRBS errors at reset", 4, 16'h0000);
        expect_register("time-out at reset", 5, 512);
        expect_register("tap share at reset", 6, 8);
        expect_register("result select at reset", 7, 16'h0000);
        expect_register("result at reset", 8, 16'h0000);
        for (int address = 9; address < 16; address++) begin
            expect_register("unused address", address, 16'h0000);
        end
        expect_true("outputs at reset", {ctle_code, tap_code, err_code, idle} == '0);

        // read and write
        write_register(2, 16'habcd);
        expect_register("manual codes", 2, 16'habcd);
        write_register(5, 16'h1234);
        expect_register("time-out", 5, 16'h1234);
        write_register(6, 16'h5a3c);
        expect_register("tap share keeps 8 bits", 6, 16'h003c);
        write_register(7, 16'hfff9);
        expect_register("result select keeps 4 bits", 7, 16'h0009);

        // read-only registers ignore writes
        write_register(1, 16'hffff);
        expect_register("status is read-only", 1, 16'h0000);
        write_register(3, 16'hffff);
        expect_register("codes are read-only", 3, 16'h0000);
        write_register(4, 16'hffff);
        expect_register("PRBS errors are read-only", 4, 16'h0000);
        write_register(8, 16'hffff);
        expect_register("result is read-only", 8, 16'h0000);

        // manual codes drive the lane, and start is refused while they do
        write_register(0, 16'h000b);
        repeat (2) @(posedge ck750);
        expect_register("control with manual codes", 0, 16'h0009);
        expect_register("no training under manual codes", 1, 16'h0000);
        expect_register("codes follow the manual codes", 3, 16'habcd);
        expect_true("ctle code output", ctle_code == 4'hd);
        expect_true("tap code output", tap_code == 6'h3c);
        expect_true("error code output", err_code == 6'h2a);

        // idle drives its output and holds the codes
        write_register(0, 16'h000d);
        expect_true("idle output", idle == 1'b1);
        repeat (20) @(posedge ck750);
        expect_register("codes held in idle", 3, 16'habcd);
        write_register(0, 16'h0009);
        expect_true("idle released", idle == 1'b0);

        // start and clear read back as 0, and training starts with enable
        write_register(0, 16'h0013);
        expect_register("self-clearing bits", 0, 16'h0001);
        expect_register("busy after start", 1, 16'h0001);

        // clearing enable stops training and returns the codes to reset values
        write_register(0, 16'h0000);
        repeat (2) @(posedge ck750);
        expect_register("not busy after enable is cleared", 1, 16'h0000);
        expect_register("codes after a stopped training", 3, 16'h0000);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
