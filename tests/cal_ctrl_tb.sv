`timescale 1ns / 1ps

module cal_ctrl_tb;

  localparam realtime PERIOD = 30517.578ns;
  localparam int CAL_EDGE = 10;
  localparam int BOOST_END_EDGE = 18;
  localparam int SEARCH_EDGE = 30;
  localparam int DONE_EDGE = 60;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       en;
  logic       cmpo = 1'b0;
  logic       cal, boost, eq, cal_done, data;
  logic [4:0] trim;
  logic [10:0] outputs;
  logic [21:0] registers;
  logic [21:0] held_registers;
  bit          held = 1'b0;

  int         threshold = 0;
  realtime    resolve_time = 20us;
  int         failures = 0;
  int         gated_edges = 0;
  int         unknown_outputs = 0;
  realtime    release_time = 0;
  realtime    done_time = 0;

  cal_ctrl dut (.*);

  // icarus 13 reports every concatenation as unknown, so test a vector
  assign outputs = {cal, boost, eq, trim, cal_done, data};

  // every flip-flop by a name that the netlist keeps on its output, where reset_n,
  // boost and trim[3:0] are the outputs of release_sync[1], boosting and offset[3:0]
  assign registers = {dut.release_sync[0], dut.reset_n, dut.cmpo_sync, dut.calibrating, dut.boost,
                      dut.searching, dut.count, dut.step, dut.offset[4], dut.trim[3:0], dut.eq, dut.cal_done};

  always #(PERIOD / 2) clk = !clk;

  // comparator model: wrong while equalised, right resolve_time after eq falls
  always @(eq, trim, threshold)
    if (eq)
      cmpo = !(trim < threshold);
    else
      cmpo <= #(resolve_time) (trim < threshold);

  always @(posedge dut.gclk)
    gated_edges++;

  always @(posedge en, posedge rst_n)
    release_time = $realtime;

  always @(posedge cal_done)
    done_time = $realtime;

  task automatic check(input bit condition, input string message);
    if (!condition) begin
      failures++;
      $display("FAIL %t threshold %0d: %s", $time, threshold, message);
    end
  endtask

  // flip-flops and gated clock after done
  always @(posedge dut.gclk)
    if (cal_done === 1'b1)
      check(1'b0, "gated clock edge with cal_done high");

  always @(negedge clk) begin
    if (held && cal_done === 1'b1) begin
      check(!$isunknown(registers), $sformatf("flip-flops %b unknown after done", registers));
      check(registers === held_registers,
            $sformatf("flip-flops %b after done, %b half a period before", registers, held_registers));
    end
    held = cal_done === 1'b1;
    held_registers = registers;
  end

  // data held low until done
  always @(posedge data)
    if (data === 1'b1)
      check(cal_done === 1'b1, "data raised before cal_done");

  always @(negedge clk)
    if (cal_done !== 1'b1)
      check(data === 1'b0, "data not held low before cal_done");

  task automatic check_reset_state(input string where);
    if ($isunknown(outputs))
      unknown_outputs++;
    check(!$isunknown(outputs), {where, ": unknown output"});
    check(cal == 1'b0 && boost == 1'b0 && eq == 1'b0 && cal_done == 1'b0, {where, ": control outputs not cleared"});
    check(trim == 5'b10000, {where, ": trim not at 10000"});
    check(data == 1'b0, {where, ": data not held low"});
  endtask

  // expected trim during the step that tests bit 4 - step
  function automatic logic [4:0] step_code(input int step, input int limit);
    logic [4:0] code = 5'b10000;
    for (int b = 4; b > 4 - step; b--) begin
      if (!(code < limit))
        code[b] = 1'b0;
      code[b - 1] = 1'b1;
    end
    return code;
  endfunction

  function automatic logic [4:0] final_code(input int limit);
    logic [4:0] code = step_code(4, limit);
    if (!(code < limit))
      code[0] = 1'b0;
    return code;
  endfunction

  task automatic check_done_time(input string where);
    realtime delay = done_time - release_time;
    check(cal_done && delay >= 0, {where, ": no cal_done since the last rising en or rst_n"});
    check(delay <= 2ms, $sformatf("%s: cal_done %0.3f ms after the last rising en or rst_n", where, delay / 1ms));
  endtask

  // raise en and rst_n, then follow every clock edge up to abort_edge
  task automatic calibrate(input int abort_edge);
    @(negedge clk);
    #(PERIOD / 7);
    rst_n = 1'b1;
    en = 1'b1;
    follow(abort_edge);
  endtask

  // check every clock edge after a release up to abort_edge
  task automatic follow(input int abort_edge);
    int step;
    for (int n = 1; n <= DONE_EDGE + 12; n++) begin
      @(posedge clk);
      #1us;
      if (n == DONE_EDGE)
        gated_edges = 0;
      if (n == abort_edge)
        return;

      check(!$isunknown(outputs), $sformatf("unknown output after edge %0d", n));
      check(cal == (n >= CAL_EDGE && n < DONE_EDGE), $sformatf("cal wrong after edge %0d", n));
      check(boost == (n >= CAL_EDGE && n < BOOST_END_EDGE), $sformatf("boost wrong after edge %0d", n));
      check(cal_done == (n >= DONE_EDGE), $sformatf("cal_done wrong after edge %0d", n));
      check(eq == (n >= SEARCH_EDGE && n < DONE_EDGE && (n - SEARCH_EDGE) % 6 == 0),
            $sformatf("eq wrong after edge %0d", n));
      check(data == (cmpo && n >= DONE_EDGE), $sformatf("data wrong after edge %0d", n));

      if (n < SEARCH_EDGE)
        check(trim == 5'b10000, $sformatf("trim %b during settling", trim));
      else if (n < DONE_EDGE) begin
        step = (n - SEARCH_EDGE) / 6;
        check(trim == step_code(step, threshold),
              $sformatf("trim %b in step %0d, expected %b", trim, step, step_code(step, threshold)));
      end else
        check(trim == final_code(threshold), $sformatf("final trim %b, expected %b", trim, final_code(threshold)));
    end

    check(gated_edges == 0, $sformatf("%0d gated clock edges after done", gated_edges));
  endtask

  // drive the reset pins from unknown so that the reset sees an edge
  initial begin
    $timeformat(-6, 3, " us", 12);
    #100ns;
    rst_n = 1'b0;
    en = 1'b0;
    #1us;
    check_reset_state("power-up with en low");

    // every threshold at two comparator resolve times
    for (int pass = 0; pass < 2; pass++) begin
      resolve_time = pass == 0 ? 20us : 85us;
      for (int limit = 0; limit <= 32; limit++) begin
        threshold = limit;
        calibrate(0);
        en = 1'b0;
        #100ns;
        check_reset_state("en falling after done");
        repeat (3) @(posedge clk);
      end
    end

    // rst_n and en dropped during the search, then a full calibration
    resolve_time = 20us;
    threshold = 21;
    calibrate(43);
    rst_n = 1'b0;
    #100ns;
    check_reset_state("rst_n falling during search");
    repeat (2) @(posedge clk);
    calibrate(0);
    check(trim == 5'd20, "code after rst_n restart");

    en = 1'b0;
    #100ns;
    check_reset_state("en falling after restart");
    calibrate(10);
    en = 1'b0;
    #100ns;
    check_reset_state("en falling during settling");
    repeat (2) @(posedge clk);
    calibrate(0);
    check(trim == 5'd20, "code after en restart");

    // data follows cmpo only after done
    threshold = 0;
    #50us;
    check(data == 1'b0, "data with cmpo low");
    threshold = 32;
    #100ns;
    #(resolve_time);
    check(cmpo == 1'b1 && data == 1'b1, "data with cmpo high");

    // cmpo toggling after done
    for (int n = 0; n < 8; n++) begin
      threshold = n % 2 == 0 ? 0 : 32;
      #(PERIOD * 1.7);
    end

    // en dropped twice during the search
    en = 1'b0;
    repeat (2) @(posedge clk);
    threshold = 11;
    calibrate(45);
    #(PERIOD / 3);
    en = 1'b0;
    #2us;
    en = 1'b1;
    follow(52);
    #(PERIOD / 5);
    en = 1'b0;
    repeat (2) @(posedge clk);
    #(PERIOD / 4);
    en = 1'b1;
    follow(0);
    check_done_time("en restart during search");

    // rst_n pulsed during the search
    en = 1'b0;
    repeat (2) @(posedge clk);
    threshold = 7;
    calibrate(48);
    #(PERIOD / 3);
    rst_n = 1'b0;
    #100ns;
    check_reset_state("rst_n pulse during search");
    #1us;
    rst_n = 1'b1;
    follow(0);
    check_done_time("rst_n pulse during search");

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
