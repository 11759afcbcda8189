// Decode and power-down function of runab_ctrl. The break-before-make ordering of the
// switch drives is analog timing of the hv gate netlist and is not modelled here.
module runab_ctrl (
  input  logic sel1,
  input  logic sel0,
  input  logic en,
  output logic gn0, gn1, gn2, gn3,
  output logic gp0, gp1, gp2, gp3,
  output logic sh0, sh1, sh2, sh3,
  output logic pd,
  output logic pdb
);

  // select gated by enable, so unknown select pins give known outputs while disabled
  logic sel1_gated, sel0_gated;
  assign sel1_gated = sel1 & en;
  assign sel0_gated = sel0 & en;

  // channel requests
  logic [3:0] request;
  assign request[0] = en & ~sel1_gated & ~sel0_gated;
  assign request[1] = en & ~sel1_gated &  sel0_gated;
  assign request[2] = en &  sel1_gated & ~sel0_gated;
  assign request[3] = en &  sel1_gated &  sel0_gated;

  // series gates on, shunt off, for the requested channel only
  assign {gn3, gn2, gn1, gn0} = request;
  assign {gp3, gp2, gp1, gp0} = ~request;
  assign {sh3, sh2, sh1, sh0} = ~request;

  // power-down
  assign pd  = ~en;
  assign pdb = en;

endmodule
