// Self-checking bench of the sequencer alone, with a long hold on each step.
`timescale 1ns / 1ps

module mekra_seq_tb;

  localparam real TCK_NS = 100.0;
  localparam real HOLD_NS = 50000.0;  // a production meter integrates for tens of microseconds

  logic tck = 1'b0, rst_n = 1'b0, tsel = 1'b0, tdi = 1'b0;
  logic tdo, det_en, sel_in, sel_out;
  int   failures = 0;

  mekra_seq dut (.*);

  always #(TCK_NS / 2) tck = ~tck;

  // STIMULUS AND CHECKS (inputs change on the falling edge)
  task automatic send(input logic [2:0] command);
    for (int i = 2; i >= 0; i--) begin
      @(negedge tck);
      tsel = 1'b1;
      tdi  = command[i];
    end
    @(negedge tck);
    tsel = 1'b0;
    tdi  = 1'b0;
    @(negedge tck);
  endtask

  task automatic expect_pins(input string label, input logic [3:0] want);
    if ({tdo, det_en, sel_in, sel_out} !== want) begin
      $display("FAIL %s: tdo det_en sel_in sel_out = %b, expected %b", label,
               {tdo, det_en, sel_in, sel_out}, want);
      failures++;
    end
  endtask

  task automatic wait_flag(input string label, input int most_cycles);
    int cycles = 0;
    while (tdo !== 1'b1 && cycles < most_cycles) begin
      @(negedge tck);
      cycles++;
    end
    if (tdo !== 1'b1) begin
      $display("FAIL %s: no step flag after %0d TCK", label, most_cycles);
      failures++;
    end
  endtask

  // One step: its flag within most_cycles, then a long hold with the pins unchanged.
  task automatic hold_step(input string label, input int most_cycles, input logic [2:0] pins);
    wait_flag(label, most_cycles);
    #(HOLD_NS);
    expect_pins({label, " held"}, {1'b1, pins});
  endtask

  initial begin
    #(3 * TCK_NS);
    expect_pins("in reset", 4'b0000);
    rst_n = 1'b1;
    repeat (3) @(negedge tck);
    expect_pins("after reset", 4'b0000);

    send(3'b101);
    expect_pins("warm-up entered", 4'b0100);
    send(3'b110);
    expect_pins("early advance ignored", 4'b0100);
    hold_step("warm-up", 10, 3'b100);

    send(3'b110);
    expect_pins("baseline entered", 4'b0100);
    hold_step("baseline", 8, 3'b100);

    send(3'b110);
    expect_pins("input entered", 4'b0110);
    hold_step("input", 8, 3'b110);

    send(3'b111);
    expect_pins("unknown command ignored", 4'b1110);
    send(3'b110);
    expect_pins("output entered", 4'b0101);
    hold_step("output", 8, 3'b101);

    send(3'b110);
    expect_pins("back to idle", 4'b0000);

    send(3'b101);
    send(3'b011);
    expect_pins("stopped", 4'b0000);

    send(3'b101);
    #(TCK_NS / 4) rst_n = 1'b0;
    #1 expect_pins("reset asserted at once", 4'b0000);
    #(2 * TCK_NS) rst_n = 1'b1;
    send(3'b101);
    expect_pins("command eaten by reset release", 4'b0000);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
