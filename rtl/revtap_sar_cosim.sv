`timescale 1ns / 1ps

// ngspice's d_cosim maps a bracketed node list onto a vector most significant bit first
module revtap_sar_cosim (
    input  logic [ 4:0] inputs,
    output logic [28:0] outputs
);

  logic [28:0] sar_outputs;
  logic [28:0] priming = '0;
  logic primed = 1'b0;

  revtap_sar sar (
      .clk    (inputs[4]),
      .rst_n  (inputs[3]),
      .en     (inputs[2]),
      .test   (inputs[1]),
      .cmp    (inputs[0]),
      .sample (sar_outputs[28]),
      .cmp_en (sar_outputs[27]),
      .dac    (sar_outputs[26:19]),
      .ext    (sar_outputs[18:15]),
      .bank_up(sar_outputs[14]),
      .bank_dn(sar_outputs[13]),
      .dout   (sar_outputs[12:3]),
      .dvalid (sar_outputs[2]),
      .dtag   (sar_outputs[1:0])
  );

  // d_cosim sends an output only where it differs from its own record of the outputs, and that
  // record starts as uninitialised memory, so a first rise that happens to match it is never
  // sent and the node stays low until the logic next changes that bit. Every output is therefore
  // driven high for the first low phase of CLK and low for the high phase after it, inside the
  // reset that every bench holds at the start, so the record holds the true level of every bit
  // before the logic takes over. The steps follow clock edges because an output that the logic
  // raises between input events lands behind ngspice's time and stops the run.
  initial begin
    @(posedge inputs[4]);
    @(negedge inputs[4]) priming = '1;
    @(posedge inputs[4]) priming = '0;
    @(negedge inputs[4]) primed = 1'b1;
  end

  assign outputs = primed ? sar_outputs : priming;

endmodule
