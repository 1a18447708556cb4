// Self-checking bench of the sequencer around the real-number model, played as the production tester.
`timescale 1ns / 1fs

module mekra_seq_tb #(
    // The model's noise held 100 ps keeps its density at 2.45 GHz (the model corrects for the
    // hold) and runs about twice as fast as at the model's own step; the command part, which
    // reads no analog output, holds it 1 ns.
    parameter real NOISE_STEP_NS = 0.1
);

  // +part=tester: the tone, the reference gain and the three tester runs
  // +part=commands: the tone off, every command in every step, bad frames and resets

  // TESTER
  localparam real TCK_NS = 100.0;       // 10 MHz
  localparam int  SAMPLES = 16;         // tone samples a period
  localparam real SAMPLE_NS = 0.025510; // 16 samples of 2.45002 GHz
  localparam real PI = 3.14159265358979;
  localparam real TEST_V = 10e-3;       // -30 dBm available from 50 ohm, peak available voltage
  localparam real REFERENCE_V = 1e-3;   // -50 dBm, small-signal reference in mission mode
  localparam int  REFERENCE_PERIODS = 512;
  localparam real ENABLE_WAIT_NS = 1200.0;  // the tester's wait after EN, over the 1 us and 3 TCK asked
  localparam int  WARM_DWELL = 8;       // TCK cycles, from the sequencer's port description
  localparam int  STEP_DWELL = 6;

  localparam logic [2:0] START = 3'b101;
  localparam logic [2:0] NEXT = 3'b110;
  localparam logic [2:0] STOP = 3'b011;

  // PINS
  logic tck = 1'b0, en, tsel = 1'b0, tdi = 1'b0;
  logic tdo, det_en, sel_in, sel_out;
  real  rfin = 0.0, rfout, tline, idd;

  mekra_seq seq (
      .tck,
      .rst_n(en),
      .tsel,
      .tdi,
      .tdo,
      .det_en,
      .sel_in,
      .sel_out
  );

  mekra_lna #(
      .NOISE_STEP_NS(NOISE_STEP_NS)
  ) lna (
      .rfin,
      .en,
      .det_en,
      .sel_in,
      .sel_out,
      .rfout,
      .tline,
      .idd
  );

  int failures = 0;
  int checks = 0;

  task automatic fail(input string text);
    failures++;
    if (failures <= 40) $display("FAIL at %0.1f ns: %s", $realtime, text);
  endtask

  always #(TCK_NS / 2) tck = ~tck;

  // TONE AND MEASUREMENTS
  // The tone runs from a sample table; at each sample the bench first reads the model's outputs.
  real amplitude = 0.0;
  bit  tone_on = 1'b0;
  int  phase = 0;
  real sine[SAMPLES], cosine[SAMPLES];
  bit  measuring = 1'b0, reading = 1'b0;
  real in_phase = 0.0, quadrature = 0.0, tline_sum = 0.0;
  int  measured = 0, read_samples = 0;

  initial
    for (int k = 0; k < SAMPLES; k++) begin
      sine[k]   = $sin(2.0 * PI * k / SAMPLES);
      cosine[k] = $cos(2.0 * PI * k / SAMPLES);
    end

  always begin
    wait (tone_on);
    #(SAMPLE_NS);
    if (measuring) begin
      in_phase   += rfout * sine[phase];
      quadrature += rfout * cosine[phase];
      measured++;
    end
    if (reading) begin
      tline_sum += tline;
      read_samples++;
    end
    phase = (phase + 1) % SAMPLES;
    rfin  = amplitude * sine[phase];
  end

  // REFERENCE: what the step should be, from the pins alone
  // A frame opens on a TCK edge with TSEL high after one with TSEL low, and is taken on the first
  // edge with TSEL low if it holds exactly three bits. The first two edges after EN rises belong
  // to the reset, and a frame already open then is not taken.
  typedef enum int {
    IDLE,
    WARM,
    BASE,
    INPUT,
    OUTPUT
  } step_t;

  step_t ref_step = IDLE;
  int    ref_count = 0;     // TCK edges since the step was entered
  int    ref_release = 0;   // TCK edges since EN rose, up to 2
  bit    ref_tsel_low = 1'b0, ref_open = 1'b0;
  logic  ref_bits[$];

  function automatic bit ref_flag();
    return ref_step != IDLE && ref_count >= (ref_step == WARM ? WARM_DWELL : STEP_DWELL);
  endfunction

  function automatic logic [3:0] ref_pins();
    return {ref_flag(), ref_step != IDLE, ref_step == INPUT, ref_step == OUTPUT};
  endfunction

  always @(negedge en) begin
    ref_step = IDLE;
    ref_count = 0;
    ref_release = 0;
    ref_open = 1'b0;
    ref_tsel_low = 1'b0;
    ref_bits.delete();
  end

  always @(posedge tck) begin
    bit       taken;
    bit       flag;
    logic [2:0] code;
    if (en !== 1'b1) begin
      ref_release = 0;
    end else if (ref_release < 2) begin
      ref_release++;
      ref_open = 1'b0;
      ref_tsel_low = 1'b0;
      ref_bits.delete();
    end else begin
      taken = 1'b0;
      if (tsel) begin
        if (ref_tsel_low) begin
          ref_open = 1'b1;
          ref_bits.delete();
        end
        if (ref_open) ref_bits.push_back(tdi);
      end else begin
        if (ref_open && ref_bits.size() == 3) begin
          taken = 1'b1;
          code  = {ref_bits[0], ref_bits[1], ref_bits[2]};
        end
        ref_open = 1'b0;
        ref_bits.delete();
      end
      ref_tsel_low = !tsel;
      flag = ref_flag();
      if (taken && code == START) begin
        ref_step  = WARM;
        ref_count = 0;
      end else if (taken && code == STOP) begin
        ref_step  = IDLE;
        ref_count = 0;
      end else if (taken && code == NEXT && flag) begin
        ref_step  = ref_step == WARM ? BASE : ref_step == BASE ? INPUT : ref_step == INPUT ? OUTPUT : IDLE;
        ref_count = 0;
      end else if (ref_step != IDLE) begin
        ref_count++;
      end
    end
  end

  // Every output against the reference at every TCK, half a cycle after the edge
  always @(negedge tck)
    if (en !== 1'bx) begin
      checks++;
      if ({tdo, det_en, sel_in, sel_out} !== ref_pins())
        fail($sformatf("tdo det_en sel_in sel_out = %b, step %s wants %b",
                       {tdo, det_en, sel_in, sel_out}, ref_step.name(), ref_pins()));
    end

  // PORT
  `include "mekra_port.svh"

  task automatic command(input logic [2:0] code);
    send({5'b0, code}, 3);
  endtask

  task automatic expect_pins(input string label, input logic [3:0] want);
    checks++;
    if ({tdo, det_en, sel_in, sel_out} !== want)
      fail($sformatf("%s: tdo det_en sel_in sel_out = %b, expected %b", label,
                     {tdo, det_en, sel_in, sel_out}, want));
  endtask

  // Waits for TDO on falling edges, at most a dwell and two cycles.
  task automatic wait_flag(input string label, input int dwell);
    int cycles = 0;
    while (tdo !== 1'b1 && cycles < dwell + 2) begin
      @(negedge tck);
      cycles++;
    end
    if (tdo !== 1'b1) fail($sformatf("%s: no TDO after %0d TCK", label, cycles));
  endtask

  // A frame that must change nothing: the pins after it equal those before it.
  task automatic refused(input string label, input logic [7:0] bits, input int length);
    logic [3:0] was;
    was = {tdo, det_en, sel_in, sel_out};
    send(bits, length);
    checks++;
    if ({tdo, det_en, sel_in, sel_out} !== was)
      fail($sformatf("%s: pins %b became %b", label, was, {tdo, det_en, sel_in, sel_out}));
  endtask

  // SELF-TEST AS THE TESTER RUNS IT
  // The command that ends a step is sent as soon as TDO flags it; TLINE is averaged from the flag
  // to the fall of TSEL that ends the frame, the last 400 ns of the step. The tester averages its
  // sequences; the model's TLINE carries no read noise, so two sequences show the repeat, the
  // second started by START from the output step as the tester does.
  localparam int PLAYED_SEQUENCES = 2;

  task automatic read_step(input string run, input string name, input int round, input logic [3:0] pins,
                           input logic [2:0] code);
    wait_flag({run, " ", name}, STEP_DWELL);
    expect_pins({run, " ", name, " flagged"}, pins);
    tline_sum    = 0.0;
    read_samples = 0;
    reading      = 1'b1;
    for (int i = 2; i >= 0; i--) begin
      @(negedge tck);
      tsel = 1'b1;
      tdi  = code[i];
    end
    @(negedge tck);
    reading = 1'b0;
    tsel    = 1'b0;
    tdi     = 1'b0;
    @(negedge tck);
    if (read_samples == 0) fail({run, " ", name, ": no TLINE sample"});
    else $display("reading %s %s %0d = %.9e", run, name, round, tline_sum / read_samples);
  endtask

  task automatic self_test(input string run, input real level);
    amplitude = level;
    repeat (2) @(negedge tck);
    command(START);
    for (int round = 1; round <= PLAYED_SEQUENCES; round++) begin
      expect_pins({run, " warm-up"}, 4'b0100);
      wait_flag({run, " warm-up"}, WARM_DWELL);
      command(NEXT);
      expect_pins({run, " baseline entered"}, 4'b0100);
      read_step(run, "base", round, 4'b1100, NEXT);
      expect_pins({run, " input entered"}, 4'b0110);
      read_step(run, "input", round, 4'b1110, NEXT);
      expect_pins({run, " output entered"}, 4'b0101);
      read_step(run, "output", round, 4'b1101, round < PLAYED_SEQUENCES ? START : NEXT);
    end
    expect_pins({run, " back to idle"}, 4'b0000);
  endtask

  // BAD FRAMES in the present step
  // Short frames, long ones whose first or last three bits are a command, and the five unknown
  // codes; each would move a step with TDO high if taken.
  task automatic bad_frames(input string step);
    refused({step, ": one-bit frame"}, 8'b1, 1);
    refused({step, ": two-bit frame 01, the shift then holding START"}, 8'b01, 2);
    refused({step, ": two-bit frame 10, the shift then holding NEXT"}, 8'b10, 2);
    refused({step, ": four bits, NEXT first"}, 8'b1100, 4);
    refused({step, ": four bits, NEXT last"}, 8'b0110, 4);
    refused({step, ": four bits, STOP last"}, 8'b1011, 4);
    refused({step, ": four bits, START last"}, 8'b0101, 4);
    refused({step, ": five bits, STOP last"}, 8'b10011, 5);
    refused({step, ": six bits, two NEXT"}, 8'b110110, 6);
    refused({step, ": code 000"}, 8'b000, 3);
    refused({step, ": code 001"}, 8'b001, 3);
    refused({step, ": code 010"}, 8'b010, 3);
    refused({step, ": code 100"}, 8'b100, 3);
    refused({step, ": code 111"}, 8'b111, 3);
  endtask

  // NEXT taken on the edge where TDO rises: refused, since TDO was still low. Called half a
  // cycle after the step was entered; the frame is then taken five edges after that entry.
  task automatic next_at_flag(input string step, input int dwell, input logic [2:0] pins);
    repeat (dwell - 5) @(negedge tck);
    send({5'b0, NEXT}, 3);
    expect_pins({step, ": NEXT on the flag's own edge"}, {1'b1, pins});
  endtask

  // Steps from idle to the given step (1 warm-up ... 4 output), NEXT as soon as TDO flags.
  task automatic go_to(input int target);
    command(START);
    for (int s = 1; s < target; s++) begin
      wait_flag("stepping", s == 1 ? WARM_DWELL : STEP_DWELL);
      command(NEXT);
    end
  endtask

  // MAIN
  real reference_db, tone_db;

  function automatic real tone_gain_db(input real level);
    return 20.0 * $log10(2.0 * $sqrt(in_phase ** 2 + quadrature ** 2) / measured / level);
  endfunction

  task automatic tester();
    // REFERENCE: mission-mode gain RFIN to RFOUT at -50 dBm, sequencer idle
    amplitude = REFERENCE_V;
    #100;
    @(posedge tck);
    wait (phase == 0);
    measuring = 1'b1;
    wait (measured == REFERENCE_PERIODS * SAMPLES);
    measuring = 1'b0;
    reference_db = tone_gain_db(REFERENCE_V);
    $display("model_gain_db = %.6f", reference_db);
    in_phase = 0.0;
    quadrature = 0.0;
    measured = 0;
    amplitude = TEST_V;
    #100;
    wait (phase == 0);
    measuring = 1'b1;
    wait (measured == REFERENCE_PERIODS * SAMPLES);
    measuring = 1'b0;
    tone_db = tone_gain_db(TEST_V);
    $display("model_tone_gain_db = %.6f", tone_db);

    // THREE TESTER RUNS: nominal, no tone, tone 20 dB too strong
    self_test("nominal", TEST_V);
    self_test("no_tone", 0.0);
    self_test("strong", 10.0 * TEST_V);
  endtask

  task automatic commands();
    // NEXT, STOP and bad frames in idle
    refused("idle: NEXT", {5'b0, NEXT}, 3);
    refused("idle: STOP", {5'b0, STOP}, 3);
    bad_frames("idle");

    // Each step: NEXT early, NEXT on the flag's edge, the bad frames once flagged, then STOP
    for (int target = 1; target <= 4; target++) begin
      string name;
      int    dwell;
      name  = target == 1 ? "warm-up" : target == 2 ? "baseline" : target == 3 ? "input" : "output";
      dwell = target == 1 ? WARM_DWELL : STEP_DWELL;
      go_to(target);
      refused({name, ": NEXT at once"}, {5'b0, NEXT}, 3);
      command(STOP);
      expect_pins({name, " early: stopped"}, 4'b0000);
      go_to(target);
      next_at_flag(name, dwell, target == 3 ? 3'b110 : target == 4 ? 3'b101 : 3'b100);
      wait_flag(name, dwell);
      bad_frames(name);
      command(STOP);
      expect_pins({name, ": stopped"}, 4'b0000);
    end

    // START in a step restarts the warm-up
    go_to(3);
    command(START);
    expect_pins("START in the input step", 4'b0100);
    command(STOP);

    // COMMANDS DURING RESET
    go_to(3);
    @(negedge tck);
    #(TCK_NS / 4) en = 1'b0;
    #1 expect_pins("EN low in the input step, at once", 4'b0000);
    command(START);
    expect_pins("START during reset", 4'b0000);
    // TSEL high from the reset through its release, then START's bits on the first three edges
    // after it: the frame opened in reset, so it is not taken.
    @(negedge tck);
    tsel = 1'b1;
    tdi  = 1'b1;
    @(negedge tck);
    en = 1'b1;
    repeat (2) @(negedge tck);
    for (int i = 2; i >= 0; i--) begin
      tdi = START[i];
      @(negedge tck);
    end
    tsel = 1'b0;
    tdi  = 1'b0;
    repeat (2) @(negedge tck);
    expect_pins("START across the release", 4'b0000);
    // START with its first bit on the second, third and fourth edge after EN rises. The first
    // two edges release the reset, and a frame opens only after an edge that saw TSEL low, so
    // only the last START is taken.
    for (int first = 2; first <= 4; first++) begin
      @(negedge tck);
      #(TCK_NS / 4) en = 1'b0;
      @(negedge tck);
      en = 1'b1;
      repeat (first - 1) @(negedge tck);
      for (int i = 2; i >= 0; i--) begin
        tsel = 1'b1;
        tdi  = START[i];
        @(negedge tck);
      end
      tsel = 1'b0;
      tdi  = 1'b0;
      repeat (2) @(negedge tck);
      expect_pins($sformatf("START from edge %0d after EN rises", first), first == 4 ? 4'b0100 : 4'b0000);
    end
    command(STOP);
    repeat (12) @(negedge tck);
    expect_pins("after the release", 4'b0000);
    // a command right after the release is taken
    repeat (2) @(negedge tck);
    command(START);
    expect_pins("START after the release", 4'b0100);
    command(STOP);

  endtask

  string part;

  initial begin
    if (!$value$plusargs("part=%s", part) || (part != "tester" && part != "commands"))
      $fatal(1, "mekra_seq_tb: +part=tester or +part=commands");

    // ENABLE: EN low from the start, high after 300 ns
    #1 en = 1'b0;
    tone_on = part == "tester";
    #299 en = 1'b1;
    #(ENABLE_WAIT_NS);
    expect_pins("mission mode", 4'b0000);
    if (part == "tester") tester();
    else commands();
    repeat (2) @(negedge tck);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("done = 1");
    $finish;
  end


  // A bench that hangs is a failure: the whole run needs under 100 us.
  initial begin
    #200000;
    $display("FAIL: time-out at %0.1f ns", $realtime);
    $fatal(1, "seqbench time-out");
  end

endmodule
