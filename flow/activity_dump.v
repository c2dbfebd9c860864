// Dumps the netlist from the first rise of locked, so that the activity is the locked loop's.
`timescale 1ns / 1ps
module sapsyn_activity_dump;
  initial begin
    wait (sapsyn_ctrl.locked === 1'b1);
    $dumpfile("activity.vcd");
    $dumpvars(0, sapsyn_ctrl);
  end
endmodule
