// bafsc_cal under test, with its signals and clock
// Included inside a bench module that sets HALF_PERIOD.

  logic       clk   = 1'b0;
  logic       rst_n = 1'b1;
  logic       dec   = 1'b0;
  logic       cal;
  logic [4:0] trim;
  logic       bleed;
  logic       cal_done;
  logic       pgood;

  bafsc_cal dut (
    .clk      (clk),
    .rst_n    (rst_n),
    .dec      (dec),
    .cal      (cal),
    .trim     (trim),
    .bleed    (bleed),
    .cal_done (cal_done),
    .pgood    (pgood)
  );

  always #(HALF_PERIOD) clk = ~clk;
