// Kit clock gate, simulation model

// Icarus and Verilator only. Synthesis and the flow take the cell from the kit's Liberty, so
// this file stays out of their source lists.
module sky130_fd_sc_hd__dlclkp_4 (
  input  logic CLK,
  input  logic GATE,
  output logic GCLK
);

  logic enable;

  // pass GATE while CLK is low
  always_latch begin
    if (!CLK) begin
      enable = GATE;
    end
  end

  assign GCLK = CLK & enable;

endmodule
