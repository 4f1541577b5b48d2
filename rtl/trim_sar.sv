// Successive-approximation search of the channel offset trim code, clocked by the comparator's READY.
module trim_sar (
  input  logic       ready,
  input  logic       dec,
  input  logic       rst_n,
  input  logic       dump,
  input  logic       gate,
  output logic [5:0] trim,
  output logic       cal,
  output logic       done
);

  logic       armed;
  logic       running;
  logic [5:0] trial;  // one-hot bit under trial

  // RESET RELEASE
  // Release passes DUMP then GATE, so the search leaves reset at chip 16, far from any READY edge.
  always_ff @(posedge dump or negedge rst_n)
    if (!rst_n) armed <= 1'b0;
    else        armed <= 1'b1;

  always_ff @(posedge gate or negedge rst_n)
    if (!rst_n) running <= 1'b0;
    else        running <= armed;

  // SEARCH
  always_ff @(posedge ready or negedge running)
    if (!running) begin
      trim  <= 6'b100000;
      trial <= 6'b100000;
      done  <= 1'b0;
    end else if (!done) begin
      trim  <= (dec ? trim & ~trial : trim) | (trial >> 1);
      trial <= trial >> 1;
      done  <= trial[0];
    end

  assign cal = ~done;

endmodule
