`timescale 1ns / 1ps

module revtap_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       test,
    input  logic       cmp,
    output logic       sample,
    output logic       cmp_en,
    output logic [7:0] dac,
    output logic [3:0] ext,
    output logic       bank_up,
    output logic       bank_dn,
    output logic [9:0] dout,
    output logic       dvalid,
    output logic [1:0] dtag
);

  typedef enum logic [2:0] {
    WAIT,
    TRACK,
    CONVERT,
    OUTPUT,
    IDLE
  } state_t;

  localparam logic [9:0] SAMPLING_CODE = 10'b10_0000_0000;
  localparam int TRACK_CYCLES = 8;

  state_t state, state_next;
  logic [2:0] count, count_next;
  logic [3:0] step, step_next;
  logic [1:0] pass, pass_next;
  logic test_mode, test_mode_next;
  logic [9:0] code, code_next;
  logic bank_up_next, bank_dn_next;
  logic [9:0] dout_next;
  logic dvalid_next;
  logic [1:0] dtag_next;
  logic [9:0] decided;
  logic last_pass;
  logic release_first, release_n;

  // RST_N comes from the chip with no relation to CLK, so its rise reaches the logic only through
  // two flip-flops. Its fall still clears everything at once.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      release_first <= 1'b0;
      release_n <= 1'b0;
    end else begin
      release_first <= 1'b1;
      release_n <= release_first;
    end
  end

  // code with the bit under trial resolved by the comparator
  always_comb begin
    decided = code;
    decided[4'd9-step] = cmp;
  end

  assign last_pass = !test_mode || pass == 2'd2;

  // next state
  always_comb begin
    state_next = state;
    count_next = count;
    step_next = step;
    pass_next = pass;
    test_mode_next = test_mode;
    code_next = code;
    bank_up_next = bank_up;
    bank_dn_next = bank_dn;
    dout_next = dout;
    dvalid_next = 1'b0;
    dtag_next = dtag;

    case (state)
      WAIT, IDLE: begin
        code_next = SAMPLING_CODE;
        bank_up_next = 1'b0;
        bank_dn_next = 1'b0;
        if (en) begin
          state_next = TRACK;
          count_next = '0;
          pass_next = '0;
          test_mode_next = test;
        end else begin
          state_next = WAIT;
        end
      end

      TRACK: begin
        if (count == 3'(TRACK_CYCLES - 1)) begin
          state_next = CONVERT;
          step_next = '0;
        end else begin
          count_next = count + 3'd1;
        end
      end

      CONVERT: begin
        code_next = decided;
        if (step == 4'd9) begin
          state_next = OUTPUT;
          dout_next = decided;
          dvalid_next = 1'b1;
          dtag_next = test_mode ? pass + 2'd1 : 2'd0;

          // test frame: back to the sampling pattern with the bank moved for the next pass
          if (!last_pass) begin
            code_next = SAMPLING_CODE;
            bank_up_next = pass == 2'd0;
            bank_dn_next = pass == 2'd1;
          end else begin
            bank_up_next = 1'b0;
            bank_dn_next = 1'b0;
          end
        end else begin
          code_next[4'd8-step] = 1'b1;
          step_next = step + 4'd1;
        end
      end

      // The code returns to the sampling pattern a cycle before SAMPLE rises, so the return
      // step has settled before the sampler connects the arrays to their source.
      OUTPUT: begin
        if (last_pass) begin
          state_next = IDLE;
          code_next = SAMPLING_CODE;
        end else begin
          state_next = CONVERT;
          step_next = '0;
          pass_next = pass + 2'd1;
        end
      end

      default: state_next = WAIT;
    endcase
  end

  always_ff @(posedge clk or negedge release_n) begin
    if (!release_n) begin
      state <= WAIT;
      count <= '0;
      step <= '0;
      pass <= '0;
      test_mode <= 1'b0;
      code <= SAMPLING_CODE;
      bank_up <= 1'b0;
      bank_dn <= 1'b0;
      dout <= '0;
      dvalid <= 1'b0;
      dtag <= '0;
      sample <= 1'b1;
      cmp_en <= 1'b0;
    end else begin
      state <= state_next;
      count <= count_next;
      step <= step_next;
      pass <= pass_next;
      test_mode <= test_mode_next;
      code <= code_next;
      bank_up <= bank_up_next;
      bank_dn <= bank_dn_next;
      dout <= dout_next;
      dvalid <= dvalid_next;
      dtag <= dtag_next;
      sample <= state_next == WAIT || state_next == TRACK;
      cmp_en <= state_next == CONVERT;
    end
  end

  // bottom plates
  assign dac = code[9:2];
  assign ext = 4'b0001 << code[1:0];

endmodule
