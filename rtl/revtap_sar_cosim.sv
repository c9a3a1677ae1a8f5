`timescale 1ns / 1ps

// ngspice's d_cosim maps a bracketed node list onto a vector most significant bit first
module revtap_sar_cosim (
    input  logic [ 4:0] inputs,
    output logic [28:0] outputs
);

  revtap_sar sar (
      .clk    (inputs[4]),
      .rst_n  (inputs[3]),
      .en     (inputs[2]),
      .test   (inputs[1]),
      .cmp    (inputs[0]),
      .sample (outputs[28]),
      .cmp_en (outputs[27]),
      .dac    (outputs[26:19]),
      .ext    (outputs[18:15]),
      .bank_up(outputs[14]),
      .bank_dn(outputs[13]),
      .dout   (outputs[12:3]),
      .dvalid (outputs[2]),
      .dtag   (outputs[1:0])
  );

endmodule
