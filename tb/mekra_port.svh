// Test-port frame of the sequencer benches; included inside a module with tck, tsel and tdi.

// Inputs change on TCK falling. A frame of any length, MSB first, then TSEL falls; the task
// returns on the falling edge after that one, once the frame has been taken or refused.
task automatic send(input logic [7:0] bits, input int length);
  for (int i = length - 1; i >= 0; i--) begin
    @(negedge tck);
    tsel = 1'b1;
    tdi  = bits[i];
  end
  @(negedge tck);
  tsel = 1'b0;
  tdi  = 1'b0;
  @(negedge tck);
endtask
