// urow272__fill_8: functional model.  Port order follows the schematic.
`timescale 1ns/1ps
module urow272__fill_8 (`ifdef USE_POWER_PINS VGND, VNB, VPB, VPWR `endif);
  // no logic: fill_8 only supplies the row (wells, rails, fill or capacitance)
`ifdef USE_POWER_PINS
  inout VGND, VNB, VPB, VPWR;
`else
  supply0 VGND, VNB;
  supply1 VPB, VPWR;
`endif
endmodule
