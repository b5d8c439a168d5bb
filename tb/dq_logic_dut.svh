// Signals and instance of dq_logic

  logic                clk250 = 1'b0;
  logic                rst_n = 1'b1;
  logic                clk62;
  logic [4*Lanes-1:0]  tx_d;
  logic                rclk = 1'b0;
  logic [4*Lanes-1:0]  rx_q = '0;
  logic                rx_rst_n;
  logic [5:0]          zq_code;
  logic [5:0]          zq_replica_code;
  logic                zq_swap;
  logic                zq_clk;
  logic                zq_cmp = 1'b0;
  logic                cal;
  logic [12*Lanes-1:0] trim;
  logic [5:0]          vref;
  logic [8:0]          dly;
  logic [16*Lanes-1:0] tx_data = '0;
  logic [16*Lanes-1:0] rx_data;
  logic [5:0]          reg_addr = '0;
  logic [15:0]         reg_wdata = '0;
  logic                reg_we = 1'b0;
  logic [15:0]         reg_rdata;
  logic                done;
  logic [15:0]         status;

  dq_logic #(
    .Lanes(Lanes)
  ) dut (
    .clk250_i         (clk250),
    .rst_ni           (rst_n),
    .clk62_o          (clk62),
    .tx_d_o           (tx_d),
    .rclk_i           (rclk),
    .rx_q_i           (rx_q),
    .rx_rst_no        (rx_rst_n),
    .zq_code_o        (zq_code),
    .zq_replica_code_o(zq_replica_code),
    .zq_swap_o        (zq_swap),
    .zq_clk_o         (zq_clk),
    .zq_cmp_i         (zq_cmp),
    .cal_o            (cal),
    .trim_o           (trim),
    .vref_o           (vref),
    .dly_o            (dly),
    .tx_data_i        (tx_data),
    .rx_data_o        (rx_data),
    .reg_addr_i       (reg_addr),
    .reg_wdata_i      (reg_wdata),
    .reg_we_i         (reg_we),
    .reg_rdata_o      (reg_rdata),
    .done_o           (done),
    .status_o         (status)
  );
