`timescale 1ns / 1ps

module runab_ctrl_tb;

  logic sel1, sel0, en;
  wire gn0, gn1, gn2, gn3, gp0, gp1, gp2, gp3, sh0, sh1, sh2, sh3, pd, pdb;

  runab_ctrl dut (
    .sel1(sel1), .sel0(sel0), .en(en),
    .gn0(gn0), .gn1(gn1), .gn2(gn2), .gn3(gn3),
    .gp0(gp0), .gp1(gp1), .gp2(gp2), .gp3(gp3),
    .sh0(sh0), .sh1(sh1), .sh2(sh2), .sh3(sh3),
    .pd(pd), .pdb(pdb)
  );

  wire [13:0] outputs = {gn3, gn2, gn1, gn0, gp3, gp2, gp1, gp0, sh3, sh2, sh1, sh0, pd, pdb};

  logic [13:0] truth [0:7];
  string truth_file;
  integer failures = 0;
  integer unknown_outputs = 0;
  integer checks = 0;

  // one check of the outputs against the table row of the present inputs
  task automatic check(input logic [2:0] row, input string label);
    checks++;
    if (outputs !== truth[row]) begin
      failures++;
      $display("# mismatch %s: en sel1 sel0 = %b, outputs %b, table %b", label, row, outputs, truth[row]);
    end
  endtask

  task automatic count_unknown(input string label);
    for (int bit_index = 0; bit_index < 14; bit_index++)
      if ($isunknown(outputs[bit_index])) begin
        unknown_outputs++;
        $display("# unknown output %s: bit %0d of %b", label, bit_index, outputs);
      end
  endtask

  initial begin
    if (!$value$plusargs("truth=%s", truth_file))
      $fatal(1, "no +truth=FILE given");
    $readmemb(truth_file, truth);
    for (int row = 0; row < 8; row++)
      if ($isunknown(truth[row]))
        $fatal(1, "truth table %s has no complete row %0d", truth_file, row);

    // reset test: disabled with the select pins unknown, floating and at both levels
    en = 1'b0;
    for (int first = 0; first < 4; first++)
      for (int second = 0; second < 4; second++) begin
        sel1 = pick(first);
        sel0 = pick(second);
        #10;
        count_unknown($sformatf("with en low, sel1 %b, sel0 %b", sel1, sel0));
        check(3'b000, $sformatf("with en low, sel1 %b, sel0 %b", sel1, sel0));
      end

    // every input combination and every change between two of them
    for (int from = 0; from < 8; from++)
      for (int to = 0; to < 8; to++) begin
        if (to == from) continue;
        {en, sel1, sel0} = from[2:0];
        #10;
        check(from[2:0], $sformatf("at %b", from[2:0]));
        {en, sel1, sel0} = to[2:0];
        #1;
        count_unknown($sformatf("1 ns after %b to %b", from[2:0], to[2:0]));
        #9;
        check(to[2:0], $sformatf("after %b to %b", from[2:0], to[2:0]));
      end

    // a bench cut short must not read as clean
    if (checks != 16 + 56 * 2)
      $fatal(1, "ran %0d checks, expected %0d", checks, 16 + 56 * 2);

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("checks = %0d", checks);
    $finish;
  end

  function automatic logic pick(input int index);
    case (index)
      0: return 1'bx;
      1: return 1'bz;
      2: return 1'b0;
      default: return 1'b1;
    endcase
  endfunction

endmodule
