// Reset test of the sequencer: no output may be unknown while EN is low or after its release.
`timescale 1ns / 1ps

module mekra_seq_reset_tb;

  localparam real TCK_NS = 100.0;

  // Every input starts unknown, as at power-up, until the tester drives it.
  logic tck, rst_n, tsel, tdi;
  logic tdo, det_en, sel_in, sel_out;
  logic tck_on = 1'b0;

  // Outputs seen unknown (X or Z) at any check, and the checks made
  logic [3:0] unknown = 4'b0000;
  int         checks = 0;
  int         failures = 0;

  mekra_seq dut (.*);

  always begin
    #(TCK_NS / 2);
    if (tck_on) tck = (tck === 1'b1) ? 1'b0 : 1'b1;
  end

  // CHECKS
  // An unknown output counts once for each output; a known but wrong level is a failure.
  task automatic check_outputs(input string label, input logic [3:0] want);
    logic [3:0] pins;
    pins = {tdo, det_en, sel_in, sel_out};
    checks++;
    for (int i = 0; i < 4; i++) begin
      if (pins[i] !== 1'b0 && pins[i] !== 1'b1) begin
        if (!unknown[i]) $display("UNKNOWN %s: tdo det_en sel_in sel_out = %b", label, pins);
        unknown[i] = 1'b1;
      end
    end
    if (pins !== want && (^pins) !== 1'bx) begin
      $display("FAIL %s: tdo det_en sel_in sel_out = %b, expected %b", label, pins, want);
      failures++;
    end
  endtask

  // Checks at both TCK edges and between them for a number of cycles
  task automatic watch(input string label, input int cycles, input logic [3:0] want);
    repeat (4 * cycles) begin
      #(TCK_NS / 4);
      check_outputs(label, want);
    end
  endtask

  `include "mekra_port.svh"

  task automatic wait_tdo(input int most_cycles);
    int cycles = 0;
    while (tdo !== 1'b1 && cycles < most_cycles) begin
      @(negedge tck);
      cycles++;
    end
  endtask

  initial begin
    // POWER-UP: EN falls from unknown with the clock stopped and the port undriven
    #3;
    rst_n = 1'b0;
    #1 check_outputs("EN low, clock stopped", 4'b0000);
    watch("EN low, clock stopped", 2, 4'b0000);

    // EN LOW, CLOCK RUNNING, PORT UNKNOWN, THEN A COMMAND
    tck = 1'b0;
    tck_on = 1'b1;
    watch("EN low, port unknown", 3, 4'b0000);
    tsel = 1'b0;
    tdi  = 1'b0;
    fork
      send(8'b101, 3);
      watch("EN low, START shifted", 5, 4'b0000);
    join

    // RELEASE WITH THE PORT IDLE
    @(negedge tck);
    #(TCK_NS / 8) rst_n = 1'b1;
    watch("EN released, port idle", 20, 4'b0000);

    // EN LOW MID-STEP: the outputs fall at once, with no TCK edge
    send(8'b101, 3);
    wait_tdo(12);
    send(8'b110, 3);
    wait_tdo(10);
    send(8'b110, 3);
    check_outputs("input step", 4'b0110);
    tck_on = 1'b0;
    #(TCK_NS / 8) rst_n = 1'b0;
    #1 check_outputs("EN low mid-step, clock stopped", 4'b0000);
    watch("EN low mid-step, clock stopped", 2, 4'b0000);
    tck_on = 1'b1;
    watch("EN low mid-step, clock running", 3, 4'b0000);
    #(TCK_NS / 8) rst_n = 1'b1;
    watch("EN released again, port idle", 10, 4'b0000);

    $display("reset_checks = %0d", checks);
    $display("reset_failures = %0d", failures);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
