// Wrapper of trim_sar with one input vector and one output vector for d_cosim.
module trim_logic (
  input  logic [4:0] pins_in,   // ready dec rst_n dump gate
  output logic [7:0] pins_out   // trim[5:0] cal done
);

  trim_sar search (
    .ready (pins_in[4]),
    .dec   (pins_in[3]),
    .rst_n (pins_in[2]),
    .dump  (pins_in[1]),
    .gate  (pins_in[0]),
    .trim  (pins_out[7:2]),
    .cal   (pins_out[1]),
    .done  (pins_out[0])
  );

endmodule
