`timescale 1ns / 1ps

// d_cosim maps one input and one output vector, MSB first onto the instance's node lists
module trim_search_cosim (
    input  logic [7:0] inputs,
    output logic [8:0] outputs
);

  trim_search search (
      .CLK   (inputs[7]),
      .RST_N (inputs[6]),
      .MODE  (inputs[5]),
      .TPIN  (inputs[4:1]),
      .DEC   (inputs[0]),
      .T     (outputs[8:5]),
      .DONE  (outputs[4]),
      .EN    (outputs[3]),
      .CHOP  (outputs[2]),
      .EQB   (outputs[1]),
      .STROBE(outputs[0])
  );

endmodule
