// Receive FIFO from rclk to clk250

module rx_fifo #(
  parameter int unsigned Width = 32,
  parameter int unsigned StartLevel = 2
) (
  input  logic             wclk_i,
  input  logic             wrst_ni,
  input  logic [Width-1:0] wdata_i,
  input  logic             rclk_i,
  input  logic             rrst_ni,
  input  logic             rclear_i,
  output logic [Width-1:0] rdata_o,
  output logic             rvalid_o,
  output logic             running_o
);

  localparam int unsigned Depth = 8;
  localparam int unsigned PointerBits = $clog2(Depth) + 1;

  typedef logic [PointerBits-1:0] pointer_t;

  function automatic pointer_t to_gray(pointer_t binary);
    return binary ^ (binary >> 1);
  endfunction

  function automatic pointer_t from_gray(pointer_t gray);
    pointer_t binary;
    binary[PointerBits-1] = gray[PointerBits-1];
    for (int i = PointerBits - 2; i >= 0; i--) begin
      binary[i] = binary[i + 1] ^ gray[i];
    end
    return binary;
  endfunction

  logic [Width-1:0] memory_q [Depth];
  logic [Depth-1:0] write_select_q;
  pointer_t         write_q;
  pointer_t         write_gray_q;
  pointer_t         write_gray_sync;
  pointer_t         write_binary_q;
  logic [Depth-1:0] read_select_q;
  pointer_t         read_q;
  logic [Width-1:0] read_data;
  pointer_t         level;
  logic             read_enable;
  logic             empty_q;
  logic             running_q;

  // write every rclk edge
  // rclk and clk250 share one frequency and reading starts at a low level, so the write side never checks for full.
  always_ff @(posedge wclk_i or negedge wrst_ni) begin
    if (!wrst_ni) begin
      write_q        <= '0;
      write_gray_q   <= '0;
      write_select_q <= Depth'(1);
    end else begin
      write_q        <= write_q + 1'b1;
      write_gray_q   <= to_gray(write_q + 1'b1);
      write_select_q <= {write_select_q[Depth-2:0], write_select_q[Depth-1]};
    end
  end

  // enable each entry from a one-hot ring rather than a decoder, to keep the rclk path short
  always_ff @(posedge wclk_i) begin
    for (int i = 0; i < Depth; i++) begin
      if (write_select_q[i]) begin
        memory_q[i] <= wdata_i;
      end
    end
  end

  // bring the write pointer across
  sync2 #(
    .Width(PointerBits)
  ) u_write_sync (
    .clk_i (rclk_i),
    .rst_ni(rrst_ni),
    .d_i   (write_gray_q),
    .q_o   (write_gray_sync)
  );

  // decode the Gray pointer in a stage of its own
  always_ff @(posedge rclk_i or negedge rrst_ni) begin
    if (!rrst_ni) begin
      write_binary_q <= '0;
    end else begin
      write_binary_q <= from_gray(write_gray_sync);
    end
  end

  // Empty is registered for the next cycle from the level with and without this read, so the read enable
  // comes straight from flops and selects late.
  assign read_enable = running_q && !empty_q;
  assign level       = write_binary_q - read_q;

  // pick the entry by a one-hot ring as well
  always_comb begin
    read_data = '0;
    for (int i = 0; i < Depth; i++) begin
      read_data = read_data | (memory_q[i] & {Width{read_select_q[i]}});
    end
  end

  // start at StartLevel, then read whenever data is there
  always_ff @(posedge rclk_i or negedge rrst_ni) begin
    if (!rrst_ni) begin
      read_q        <= '0;
      read_select_q <= Depth'(1);
      empty_q       <= 1'b1;
      running_q     <= 1'b0;
      rvalid_o      <= 1'b0;
      rdata_o       <= '0;
    end else if (rclear_i) begin
      read_q        <= '0;
      read_select_q <= Depth'(1);
      empty_q       <= 1'b1;
      running_q     <= 1'b0;
      rvalid_o      <= 1'b0;
    end else begin
      read_q   <= read_q + pointer_t'(read_enable);
      empty_q  <= read_enable ? level == pointer_t'(1) : level == '0;
      rvalid_o <= read_enable;
      rdata_o  <= read_data;
      if (level >= pointer_t'(StartLevel)) begin
        running_q <= 1'b1;
      end
      if (read_enable) begin
        read_select_q <= {read_select_q[Depth-2:0], read_select_q[Depth-1]};
      end
    end
  end

  assign running_o = running_q;

endmodule
