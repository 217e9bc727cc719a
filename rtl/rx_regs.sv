module rx_regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,

    input  logic        busy,
    input  logic        trained,
    input  logic        failed,
    input  logic        prbs_locked,
    input  logic [15:0] codes,
    input  logic [15:0] prbs_errors,
    input  logic [13:0] result,

    output logic        enable,
    output logic        start,
    output logic        idle,
    output logic        manual,
    output logic        prbs_clear,
    output logic [15:0] manual_codes,
    output logic [15:0] timeout,
    output logic [7:0]  tap_share,
    output logic [3:0]  result_select
);

    localparam logic [3:0] AddrControl      = 4'd0;
    localparam logic [3:0] AddrStatus       = 4'd1;
    localparam logic [3:0] AddrManualCodes  = 4'd2;
    localparam logic [3:0] AddrCodes        = 4'd3;
    localparam logic [3:0] AddrPrbsErrors   = 4'd4;
    localparam logic [3:0] AddrTimeout      = 4'd5;
    localparam logic [3:0] AddrTapShare     = 4'd6;
    localparam logic [3:0] AddrResultSelect = 4'd7;
    localparam logic [3:0] AddrResult       = 4'd8;

    localparam logic [15:0] TimeoutReset  = 16'd512;
    localparam logic [7:0]  TapShareReset = 8'd8;

    logic write_control;

    assign write_control = reg_we && (reg_addr == AddrControl);

    // writes
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable        <= 1'b0;
            start         <= 1'b0;
            idle          <= 1'b0;
            manual        <= 1'b0;
            prbs_clear    <= 1'b0;
            manual_codes  <= '0;
            timeout       <= TimeoutReset;
            tap_share     <= TapShareReset;
            result_select <= '0;
        end else begin
            start      <= write_control && reg_wdata[1];
            prbs_clear <= write_control && reg_wdata[4];

            if (write_control) begin
                enable <= reg_wdata[0];
                idle   <= reg_wdata[2];
                manual <= reg_wdata[3];
            end

            if (reg_we) begin
                case (reg_addr)
                    AddrManualCodes:  manual_codes  <= reg_wdata;
                    AddrTimeout:      timeout       <= reg_wdata;
                    AddrTapShare:     tap_share     <= reg_wdata[7:0];
                    AddrResultSelect: result_select <= reg_wdata[3:0];
                    default: ;
                endcase
            end
        end
    end

    // reads follow reg_addr without a clock
    always_comb begin
        case (reg_addr)
            AddrControl:      reg_rdata = {12'b0, manual, idle, 1'b0, enable};
            AddrStatus:       reg_rdata = {12'b0, prbs_locked, failed, trained, busy};
            AddrManualCodes:  reg_rdata = manual_codes;
            AddrCodes:        reg_rdata = codes;
            AddrPrbsErrors:   reg_rdata = prbs_errors;
            AddrTimeout:      reg_rdata = timeout;
            AddrTapShare:     reg_rdata = {8'b0, tap_share};
            AddrResultSelect: reg_rdata = {12'b0, result_select};
            AddrResult:       reg_rdata = {2'b0, result};
            default:          reg_rdata = '0;
        endcase
    end

endmodule
