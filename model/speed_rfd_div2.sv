// ----------------------------------------------------------------------------
// speed_rfd_div2.sv  CPU cost of rfd_div2 against a toggle flip-flop
// ----------------------------------------------------------------------------

`timescale 1fs/1fs

module speed_rfd_div2;

  // 0: the clock alone, 1: a toggle flip-flop, 2: the model
  parameter int  DEVICE = 2;
  parameter int  EDGES  = 200000;

  localparam int  HALF_PERIOD_FS = 12500;
  localparam real AMPLITUDE_V    = 0.1;

  logic clock_in  = 1'b0;
  real  amplitude = AMPLITUDE_V;
  logic pd        = 1'b0;
  int   toggles   = 0;

  always #(HALF_PERIOD_FS) clock_in = ~clock_in;

  generate
    if (DEVICE == 1) begin : toggle
      logic q = 1'b0;
      always @(posedge clock_in)
        q <= ~q;
      always @(q)
        toggles++;
    end else if (DEVICE == 2) begin : model
      wire outp, outn;
      rfd_div2 dut (
        .clock_in  (clock_in),
        .amplitude (amplitude),
        .pd        (pd),
        .outp      (outp),
        .outn      (outn)
      );
      always @(outp)
        toggles++;
    end
  endgenerate

  initial begin
    #(2.0 * HALF_PERIOD_FS * EDGES);
    $display("edges = %0d", EDGES);
    $display("toggles = %0d", toggles);
    $finish;
  end

endmodule
