`timescale 1ns / 1ps

module revtap_sar_tb;

  localparam real PERIOD = 250.0;
  localparam real LSB_VOLTS = 2.0 / 1024;
  localparam real BANK_STEP = 12.0;
  localparam int NORMAL_LENGTH = 20;
  localparam int TEST_LENGTH = 42;
  localparam int RANDOM_NORMAL_FRAMES = 200;
  localparam int RANDOM_TEST_FRAMES = 40;
  localparam int MAX_WORDS = 4096;
  localparam int RELEASE_EDGES = 3;

  logic clk = 1'b0;
  logic rst_n;
  logic en = 1'b1;
  logic test = 1'b0;
  real vin = 0.0;

  wire cmp;
  wire sample, cmp_en, bank_up, bank_dn, dvalid;
  wire [7:0] dac;
  wire [3:0] ext;
  wire [9:0] dout;
  wire [1:0] dtag;

  revtap_sar dut (
      .clk,
      .rst_n,
      .en,
      .test,
      .cmp,
      .sample,
      .cmp_en,
      .dac,
      .ext,
      .bank_up,
      .bank_dn,
      .dout,
      .dvalid,
      .dtag
  );

  revtap_converter_model #(
      .LSB_VOLTS(LSB_VOLTS),
      .BANK_STEP(BANK_STEP)
  ) converter (
      .clk,
      .sample,
      .cmp_en,
      .dac,
      .ext,
      .bank_up,
      .bank_dn,
      .vin,
      .cmp
  );

  always #(PERIOD / 2) clk = ~clk;

  // tallies
  int failures = 0;
  int unknown_outputs = 0;
  int frames_normal = 0;
  int frames_test = 0;
  int frames_overrange = 0;
  int checks_cycle = 0;
  int checks_code = 0;
  int checks_step = 0;
  int checks_overrange = 0;
  int checks_reset = 0;
  int checks_mode = 0;
  int checks_spacing = 0;
  int checks_start = 0;
  int checks_release = 0;
  int checks_dvalid = 0;
  int checks_unknown = 0;
  int checks_unknown_in_reset = 0;
  int reset_cases = 0;
  int edge_cases = 0;
  int mode_cases = 0;
  int seed = 1077;

  task automatic fail(input string message);
    failures++;
    $display("FAIL %0.1f ns: %s", $realtime, message);
  endtask

  // receiver: takes a word at every rising edge that ends a cycle with dvalid high
  int cycle = 0;
  int received = 0;
  logic [9:0] word_code[MAX_WORDS];
  logic [1:0] word_tag[MAX_WORDS];
  int word_cycle[MAX_WORDS];
  logic [9:0] word_at_rise;
  realtime clock_rise = 0.0;
  realtime dvalid_rise = -1.0;

  always @(posedge clk) begin
    clock_rise = $realtime;
    if (dvalid === 1'b1 && received < MAX_WORDS) begin
      word_code[received] = dout;
      word_tag[received] = dtag;
      word_cycle[received] = cycle;
      if (dout !== word_at_rise) fail($sformatf("DOUT %0d at the end of DVALID, %0d just after its rise", dout, word_at_rise));
      received++;
    end
    cycle++;
  end

  // dvalid against the clock
  always @(dvalid) begin
    if (rst_n !== 1'b1) begin
      dvalid_rise = -1.0;
    end else begin
      checks_dvalid++;
      if ($realtime - clock_rise > 1.0)
        fail($sformatf("DVALID changed %0.1f ns after the rising clock edge", $realtime - clock_rise));
      if (dvalid === 1'b1) begin
        dvalid_rise = $realtime;
        #1 word_at_rise = dout;
      end else if (dvalid === 1'b0 && dvalid_rise >= 0.0) begin
        if ($realtime - dvalid_rise != PERIOD)
          fail($sformatf("DVALID high for %0.1f ns", $realtime - dvalid_rise));
        dvalid_rise = -1.0;
      end
    end
  end

  // A new word may appear on the edge that raises dvalid, so only later changes count.
  always @(dout)
    if (rst_n === 1'b1 && dvalid === 1'b1 && dvalid_rise >= 0.0 && $realtime > dvalid_rise && $realtime < dvalid_rise + PERIOD)
      fail($sformatf("DOUT changed to %0d while DVALID was high", dout));

  // unknown outputs, 1 ns after every clock edge
  function automatic int unknown_bits(input logic [28:0] value);
    int count = 0;
    for (int i = 0; i < 29; i++) if (value[i] !== 1'b0 && value[i] !== 1'b1) count++;
    return count;
  endfunction

  task automatic count_unknown();
    logic [28:0] outputs;
    int count;
    outputs = {sample, cmp_en, dac, ext, bank_up, bank_dn, dout, dvalid, dtag};
    count = unknown_bits(outputs);
    checks_unknown++;
    if (rst_n !== 1'b1) checks_unknown_in_reset++;
    if (count > 0) begin
      unknown_outputs += count;
      $display("UNKNOWN %0.1f ns: %0d output bits unknown, outputs %b", $realtime, count, outputs);
    end
  endtask

  initial #1 count_unknown();
  always @(clk) #1 count_unknown();

  // The plates must sit at the sampling pattern for the whole cycle before SAMPLE rises on a
  // clock edge. Checked once every event of that edge has run, so the order of processes does
  // not matter. A reset raises SAMPLE at once and is left to the reset checks.
  realtime pattern_change = 0.0;
  int checks_return = 0;

  always @(dac or ext or bank_up or bank_dn) pattern_change = $realtime;

  always @(posedge sample) begin
    if (rst_n === 1'b1 && $realtime - clock_rise < 1.0) begin
      #0.1;
      checks_return++;
      if ({dac, ext, bank_up, bank_dn} !== {8'h80, 4'b0001, 1'b0, 1'b0})
        fail($sformatf("SAMPLE rose with DAC %h EXT %b BANK_UP %b BANK_DN %b", dac, ext, bank_up, bank_dn));
      else if (pattern_change > clock_rise - PERIOD + 1.0)
        fail($sformatf("SAMPLE rose %0.1f ns after the plates last moved", clock_rise - pattern_change));
    end
  end

  // A frame in waiting and in track looks the same on every output, so its start is found from
  // the fall of SAMPLE on its cycle 8.
  int sample_fall_cycle = -1;
  int release_cycle = -1;

  always @(negedge sample) sample_fall_cycle = cycle;

  // expected behaviour, codes A, B and C of the frame in progress
  int expected[3];

  function automatic int expected_code(input real level);
    int code;
    code = $rtoi($ceil(level + 512.0)) - 1;
    if (code < 0) code = 0;
    if (code > 1023) code = 1023;
    return code;
  endfunction

  function automatic logic [9:0] trial_code(input int final_code, input int step);
    int position;
    position = 9 - step;
    return 10'(((final_code >> (position + 1)) << (position + 1)) | (1 << position));
  endfunction

  function automatic real random_level(input int low, input int high);
    int whole;
    real fraction;
    whole = low + int'($unsigned($random(seed)) % (high - low + 1));
    fraction = 0.1 + 0.8 * real'($unsigned($random(seed)) % 1000) / 1000.0;
    return real'(whole) + fraction;
  endfunction

  task automatic check_waiting(input string where);
    if ({sample, cmp_en, dac, ext, bank_up, bank_dn, dvalid} !== {1'b1, 1'b0, 8'h80, 4'b0001, 1'b0, 1'b0, 1'b0})
      fail($sformatf("%s: not waiting in track (SAMPLE %b CMP_EN %b DAC %h EXT %b BANK_UP %b BANK_DN %b DVALID %b)",
                     where, sample, cmp_en, dac, ext, bank_up, bank_dn, dvalid));
  endtask

  task automatic check_reset_state(input string where);
    checks_reset++;
    check_waiting(where);
    if ({dout, dtag} !== 12'd0) fail($sformatf("%s: DOUT %b DTAG %b, expected their reset value 0", where, dout, dtag));
  endtask

  // Raises RST_N at once and returns in the middle of the cycle before the first frame's cycle 0,
  // which starts on the third rising edge after the release. The logic must stay in its reset
  // state until then.
  task automatic release_reset(input string where);
    rst_n = 1'b1;
    release_cycle = cycle;
    while (cycle < release_cycle + RELEASE_EDGES - 1) begin
      @(negedge clk);
      check_reset_state($sformatf("%s, %0d rising edges after the release", where, cycle - release_cycle));
    end
  endtask

  task automatic check_cycle(input string frame, input logic test_frame, input int c);
    int passes, length, pass, step, output_pass;
    logic converting;
    logic [9:0] code;
    logic [3:0] ext_expected;

    checks_cycle++;
    passes = test_frame ? 3 : 1;
    length = test_frame ? TEST_LENGTH : NORMAL_LENGTH;
    converting = 1'b0;
    pass = 0;
    step = 0;
    output_pass = -1;
    for (int p = 0; p < passes; p++) begin
      if (c >= 8 + 11 * p && c < 18 + 11 * p) begin
        converting = 1'b1;
        pass = p;
        step = c - 8 - 11 * p;
      end
      if (c == 18 + 11 * p) output_pass = p;
    end

    // the last pass's code stays on the plates while it is put out, then the idle cycle returns them
    if (converting) code = trial_code(expected[pass], step);
    else if (output_pass == passes - 1) code = 10'(expected[output_pass]);
    else code = 10'd512;

    if (c != length - 1 && sample !== (c < 8))
      fail($sformatf("%s cycle %0d: SAMPLE %b, expected %b", frame, c, sample, c < 8));
    if (cmp_en !== converting) fail($sformatf("%s cycle %0d: CMP_EN %b, expected %b", frame, c, cmp_en, converting));
    if (bank_up !== (test_frame && c >= 18 && c <= 28))
      fail($sformatf("%s cycle %0d: BANK_UP %b", frame, c, bank_up));
    if (bank_dn !== (test_frame && c >= 29 && c <= 39))
      fail($sformatf("%s cycle %0d: BANK_DN %b", frame, c, bank_dn));

    ext_expected = 4'b0001 << code[1:0];
    if (dac !== code[9:2] || ext !== ext_expected)
      fail($sformatf("%s cycle %0d: DAC %b EXT %b, expected code %0d (DAC %b EXT %b)",
                     frame, c, dac, ext, code, code[9:2], ext_expected));

    if (dvalid !== (output_pass >= 0)) fail($sformatf("%s cycle %0d: DVALID %b", frame, c, dvalid));
    if (output_pass >= 0) begin
      if (dout !== 10'(expected[output_pass]))
        fail($sformatf("%s cycle %0d: DOUT %0d, expected %0d", frame, c, dout, expected[output_pass]));
      if (dtag !== (test_frame ? 2'(output_pass + 1) : 2'd0))
        fail($sformatf("%s cycle %0d: DTAG %0d, expected %0d", frame, c, dtag, test_frame ? output_pass + 1 : 0));
    end
  endtask

  task automatic check_words(input string frame, input logic test_frame, input int frame_start, input int first_word,
                             input int count);
    int index;
    if (received - first_word != count)
      fail($sformatf("%s: %0d words received, expected %0d", frame, received - first_word, count));
    for (int k = 0; k < count && first_word + k < received; k++) begin
      index = first_word + k;
      checks_code++;
      if (word_code[index] !== 10'(expected[k]))
        fail($sformatf("%s: word %0d is code %0d, expected %0d", frame, k, word_code[index], expected[k]));
      if (word_tag[index] !== (test_frame ? 2'(k + 1) : 2'd0))
        fail($sformatf("%s: word %0d has tag %0d", frame, k, word_tag[index]));
      if (word_cycle[index] != frame_start + 18 + 11 * k)
        fail($sformatf("%s: word %0d at frame cycle %0d, expected %0d", frame, k, word_cycle[index] - frame_start,
                       18 + 11 * k));
    end
  endtask

  task automatic check_start(input string frame, input int frame_start);
    checks_start++;
    if (sample_fall_cycle != frame_start + 8)
      fail($sformatf("%s: SAMPLE last fell on cycle %0d from the frame's start, expected 8", frame,
                     sample_fall_cycle - frame_start));
    if (release_cycle >= 0) begin
      checks_release++;
      if (sample_fall_cycle - 8 - release_cycle != RELEASE_EDGES)
        fail($sformatf("%s: first frame after the release began on rising edge %0d after it, expected %0d", frame,
                       sample_fall_cycle - 8 - release_cycle, RELEASE_EDGES));
      release_cycle = -1;
    end
  endtask

  // Called in the middle of the cycle before the frame's cycle 0, returns in the middle of its last
  // cycle. EN and TEST change once at change_cycle and are restored at restore_cycle, and reset is
  // asserted in reset_cycle.
  task automatic convert_frame(input logic test_frame, input real level, input int change_cycle = -1,
                               input logic new_en = 1'b1, input logic new_test = 1'b0, input int restore_cycle = -1,
                               input int reset_cycle = -1);
    int length, passes, frame_start, first_word, words_before_reset;
    logic start_en, start_test;
    string frame;

    length = test_frame ? TEST_LENGTH : NORMAL_LENGTH;
    passes = test_frame ? 3 : 1;
    frame_start = cycle + 1;
    first_word = received;
    start_en = en;
    start_test = test;
    expected[0] = expected_code(level);
    expected[1] = test_frame ? expected_code(level + BANK_STEP) : 0;
    expected[2] = test_frame ? expected_code(level - BANK_STEP) : 0;
    if (test_frame) frame = $sformatf("test frame at %0.2f LSB", level);
    else frame = $sformatf("normal frame at %0.2f LSB", level);
    vin = level * LSB_VOLTS;
    if (test_frame) frames_test++;
    else frames_normal++;

    for (int c = 0; c < length; c++) begin
      @(negedge clk);

      // A far-off input once the sample is taken, so that any re-sampling spoils the codes.
      if (c == 8) vin = vin > 0.0 ? vin - 0.6 : vin + 0.6;

      check_cycle(frame, test_frame, c);
      if (c == 8) check_start(frame, frame_start);
      if (c == change_cycle) begin
        en = new_en;
        test = new_test;
      end
      if (c == restore_cycle) begin
        en = start_en;
        test = start_test;
      end

      if (c == reset_cycle) begin
        reset_cases++;
        #(PERIOD * 0.15) rst_n = 1'b0;
        #1 check_reset_state($sformatf("%s, reset in cycle %0d", frame, c));
        repeat (3) begin
          @(negedge clk);
          check_reset_state($sformatf("%s, reset held from cycle %0d", frame, c));
        end
        words_before_reset = 0;
        for (int p = 0; p < passes; p++) if (18 + 11 * p < c) words_before_reset++;
        check_words(frame, test_frame, frame_start, first_word, words_before_reset);
        release_reset($sformatf("%s, reset in cycle %0d", frame, c));
        return;
      end
    end

    check_words(frame, test_frame, frame_start, first_word, passes);
    if (test_frame && expected[0] >= 12 && expected[0] <= 1011 && received - first_word == 3) begin
      checks_step++;
      if (word_code[first_word + 1] - word_code[first_word] != 12 || word_code[first_word] - word_code[first_word + 2] != 12)
        fail($sformatf("%s: codes A %0d B %0d C %0d, not 12 apart", frame, word_code[first_word],
                       word_code[first_word + 1], word_code[first_word + 2]));
    end
  endtask

  // overrange: the code stays at its end, whatever the bank does
  task automatic convert_overrange(input logic test_frame, input real level);
    int first_word;
    logic [9:0] end_code;
    first_word = received;
    end_code = level > 0.0 ? 10'd1023 : 10'd0;
    frames_overrange++;
    convert_frame(test_frame, level);
    for (int k = first_word; k < received; k++) begin
      checks_overrange++;
      if (word_code[k] !== end_code)
        fail($sformatf("overrange input %0.2f LSB: code %0d, expected %0d", level, word_code[k], end_code));
    end
  endtask

  task automatic wait_disabled(input int cycles, input string where);
    int first_word;
    first_word = received;
    repeat (cycles) begin
      @(negedge clk);
      checks_mode++;
      check_waiting(where);
    end
    if (received != first_word) fail($sformatf("%s: %0d words with EN low", where, received - first_word));
  endtask

  // In silicon a release this close to an edge can leave the first flip-flop metastable, and the
  // second gives it a cycle to settle. Here the release lies clearly on one side of the edge, so
  // the frame must start on the third rising edge after it.
  task automatic reset_near_edge(input real offset, input logic test_frame, input real level);
    string where;
    where = $sformatf("release %0.1f ns %s a rising edge", offset < 0.0 ? -offset : offset, offset < 0.0 ? "before" : "after");
    reset_cases++;
    edge_cases++;
    #(PERIOD * 0.15) rst_n = 1'b0;
    #1 check_reset_state(where);
    repeat (2) begin
      @(negedge clk);
      check_reset_state(where);
    end
    test = test_frame;

    // from the falling edge to the rising one
    #(PERIOD / 2 + offset);
    release_reset(where);
    convert_frame(test_frame, level);
    if (release_cycle >= 0) fail($sformatf("%s: the start of the first frame was not checked", where));
  endtask

  // spacing of back-to-back normal frames
  task automatic check_spacing(input int previous_word);
    checks_spacing++;
    if (word_cycle[previous_word + 1] - word_cycle[previous_word] != NORMAL_LENGTH)
      fail($sformatf("normal frames %0d cycles apart", word_cycle[previous_word + 1] - word_cycle[previous_word]));
  endtask

  initial begin
    int previous_word;

    // Reset falls in the nonblocking region at time zero, after the logic's process waits on its
    // edge, so no start-up race decides whether the reset branch runs.
    rst_n <= 1'b0;

    // reset from time zero
    #2 check_reset_state("reset held from time zero");
    repeat (6) begin
      @(negedge clk);
      check_reset_state("reset held from time zero");
    end
    release_reset("first release");

    // first frames after release
    convert_frame(1'b0, 0.5);
    convert_frame(1'b0, -0.5);
    convert_frame(1'b0, 200.3);
    convert_frame(1'b0, -300.7);

    // seeded random normal frames, back to back
    for (int i = 0; i < RANDOM_NORMAL_FRAMES; i++) begin
      previous_word = received - 1;
      convert_frame(1'b0, random_level(-512, 511));
      if (previous_word >= 0 && received > previous_word + 1) check_spacing(previous_word);
    end

    // overrange, normal frames
    convert_overrange(1'b0, 511.4);
    convert_overrange(1'b0, 600.5);
    convert_overrange(1'b0, 1.3 / LSB_VOLTS);
    convert_overrange(1'b0, -512.3);
    convert_overrange(1'b0, -700.5);
    convert_overrange(1'b0, -1.3 / LSB_VOLTS);

    // test frames across the MSB transition, then seeded random ones
    test = 1'b1;
    for (int i = -14; i <= 14; i += 2) convert_frame(1'b1, real'(i) + 0.5);
    convert_frame(1'b1, -499.6);
    convert_frame(1'b1, 498.6);
    for (int i = 0; i < RANDOM_TEST_FRAMES; i++) convert_frame(1'b1, random_level(-506, 505));

    // test frames near and beyond full scale, where B or C clamps
    convert_frame(1'b1, 505.5);
    convert_frame(1'b1, -507.5);
    convert_overrange(1'b1, 600.5);
    convert_overrange(1'b1, -600.5);
    test = 1'b0;

    // reset in the middle of frames
    convert_frame(1'b0, 100.5, .reset_cycle(3));
    convert_frame(1'b0, -100.5);
    convert_frame(1'b0, 100.5, .reset_cycle(9));
    convert_frame(1'b0, 37.5);
    convert_frame(1'b0, -37.5, .reset_cycle(17));
    convert_frame(1'b0, 250.5);
    test = 1'b1;
    convert_frame(1'b1, 40.5, .reset_cycle(13));
    convert_frame(1'b1, -40.5, .reset_cycle(23));
    convert_frame(1'b1, 140.5, .reset_cycle(35));
    test = 1'b0;
    convert_frame(1'b0, -140.5);

    // release within a nanosecond of a rising edge
    reset_near_edge(-0.5, 1'b0, 150.5);
    convert_frame(1'b0, -150.5);
    reset_near_edge(0.5, 1'b1, -160.5);
    reset_near_edge(-0.9, 1'b1, 170.5);
    reset_near_edge(0.9, 1'b0, -170.5);
    test = 1'b0;
    convert_frame(1'b0, 180.5);

    // reset while waiting with EN low
    en = 1'b0;
    wait_disabled(5, "EN low before reset");
    reset_cases++;
    #(PERIOD * 0.15) rst_n = 1'b0;
    #1 check_reset_state("reset while waiting");
    @(negedge clk);
    rst_n = 1'b1;
    wait_disabled(5, "EN low after reset");
    en = 1'b1;
    convert_frame(1'b0, 320.5);

    // EN dropped and TEST raised in a normal frame: it ends as normal, then waits
    mode_cases++;
    convert_frame(1'b0, 60.5, .change_cycle(10), .new_en(1'b0), .new_test(1'b1));
    wait_disabled(30, "after EN dropped in a normal frame");
    en = 1'b1;
    convert_frame(1'b1, 60.5);

    // TEST dropped in a test frame: it ends as a test frame, the next one is normal
    mode_cases++;
    convert_frame(1'b1, -80.5, .change_cycle(20), .new_en(1'b1), .new_test(1'b0));
    convert_frame(1'b0, -80.5);

    // TEST raised in a normal frame: the next frame is a test frame
    mode_cases++;
    convert_frame(1'b0, 90.5, .change_cycle(5), .new_en(1'b1), .new_test(1'b1));
    convert_frame(1'b1, 90.5);

    // EN dropped in a test frame: it ends as a test frame, then waits
    mode_cases++;
    convert_frame(1'b1, -95.5, .change_cycle(35), .new_en(1'b0), .new_test(1'b1));
    wait_disabled(25, "after EN dropped in a test frame");
    test = 1'b0;
    en = 1'b1;
    convert_frame(1'b0, -95.5);

    // EN dropped in conversion A: B and C still follow
    mode_cases++;
    test = 1'b1;
    convert_frame(1'b1, 70.5, .change_cycle(12), .new_en(1'b0), .new_test(1'b1));
    wait_disabled(6, "after EN dropped in conversion A");
    test = 1'b0;
    en = 1'b1;
    convert_frame(1'b0, 70.5);

    // EN low for part of a frame only: no gap before the next frame
    mode_cases++;
    convert_frame(1'b0, 10.5, .change_cycle(4), .new_en(1'b0), .new_test(1'b0), .restore_cycle(15));
    convert_frame(1'b0, 11.5);

    // TEST raised and dropped again inside a normal frame: no test frame follows
    mode_cases++;
    convert_frame(1'b0, 12.5, .change_cycle(2), .new_en(1'b1), .new_test(1'b1), .restore_cycle(12));
    convert_frame(1'b0, 13.5);

    // EN low at the end of the idle cycle
    mode_cases++;
    convert_frame(1'b0, 14.5, .change_cycle(19), .new_en(1'b0), .new_test(1'b0));
    wait_disabled(8, "EN dropped in the idle cycle");
    en = 1'b1;
    convert_frame(1'b0, 15.5);

    repeat (4) @(negedge clk);

    $display("frames: %0d normal, %0d test, %0d of them overrange", frames_normal, frames_test, frames_overrange);
    $display("cases: %0d resets, %0d of them released near a rising edge, %0d mode changes",
             reset_cases, edge_cases, mode_cases);
    $display("checks: %0d cycles, %0d words, %0d test steps, %0d overrange words, %0d reset states",
             checks_cycle, checks_code, checks_step, checks_overrange, checks_reset);
    $display("checks: %0d waiting cycles, %0d frame spacings, %0d DVALID edges, %0d unknown-output samples (%0d in reset)",
             checks_mode, checks_spacing, checks_dvalid, checks_unknown, checks_unknown_in_reset);
    $display("checks: %0d rises of SAMPLE with the plates returned a cycle before", checks_return);
    $display("checks: %0d frame starts, %0d of them after a release", checks_start, checks_release);
    $display("words received: %0d", received);
    $display("logic bench complete");
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  // a frame that hangs must not run forever
  initial begin
    #(PERIOD * 20000);
    $display("logic bench stopped at its cycle limit");
    $finish;
  end

endmodule
