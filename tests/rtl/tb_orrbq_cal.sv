`timescale 1ns/1ps

module tb_orrbq_cal;

  localparam real ClkPeriod   = 1.0e9 / 32768.0;
  localparam int  CalCycles   = 428;
  localparam int  CountTarget = 126;
  localparam int  CycleLimit  = 600;

  localparam int OscModel   = 0;
  localparam int OscFixed   = 1;
  localparam int OscLow     = 2;
  localparam int OscHigh    = 3;
  localparam int OscUnknown = 4;
  localparam int OscNoise   = 5;

  logic       clk = 1'b0;
  logic       rstn;
  logic       en;
  logic       osc;
  logic [4:0] code;
  logic       done;
  logic       osc_en;
  logic       kick;

  orrbq_cal dut (
    .clk    (clk),
    .rstn   (rstn),
    .en     (en),
    .osc    (osc),
    .code   (code),
    .done   (done),
    .osc_en (osc_en),
    .kick   (kick)
  );

  string  name = "none";
  int     failures = 0;
  string  first_failure = "";
  integer seed = 1;

  task automatic fail(input string reason);
    if (failures == 0)
      first_failure = reason;
    failures++;
    $display("error at %0t ns: %s", $time, reason);
  endtask

  // clock
  always #(ClkPeriod / 2.0) clk = ~clk;

  // oscillator model
  int  osc_mode = OscModel;
  real scale    = 1.0;
  real fixed_hz = 20.0e3;

  function automatic real model_hz(input int trial, input real factor);
    return 64.0e3 * (28 + trial) / 41.0 * factor;
  endfunction

  function automatic real random_unit();
    return ($unsigned($random(seed)) % 100000) / 100000.0;
  endfunction

  initial begin : oscillator
    real hz;
    bit  running;
    running = 1'b0;
    osc = 1'bx;
    forever begin
      case (osc_mode)
        OscModel, OscFixed: begin
          if (osc_en === 1'b1 && ^code !== 1'bx) begin
            hz = (osc_mode == OscModel) ? model_hz(code, scale) : fixed_hz;
            if (!running) begin
              running = 1'b1;
              osc = 1'b0;
              #(random_unit() * 1.0e9 / hz);
            end
            #(0.5e9 / hz) osc = ~osc;
          end else begin
            running = 1'b0;
            osc = 1'b0;
            @(osc_en or osc_mode);
          end
        end
        OscLow: begin
          running = 1'b0;
          osc = 1'b0;
          @(osc_mode);
        end
        OscHigh: begin
          running = 1'b0;
          osc = 1'b1;
          @(osc_mode);
        end
        OscNoise: begin
          running = 1'b0;
          #(random_unit() * 9000.0 + 100.0);
          case ($unsigned($random(seed)) % 3)
            0: osc = 1'b0;
            1: osc = 1'b1;
            default: osc = 1'bx;
          endcase
        end
        default: begin
          running = 1'b0;
          osc = 1'bx;
          @(osc_mode);
        end
      endcase
    end
  end

  // unknown outputs, from one cycle after the first reset
  bit watch_unknown = 1'b0;

  initial begin
    wait (rstn === 1'b0);
    @(posedge clk);
    watch_unknown = 1'b1;
  end

  always @(posedge clk) begin
    if (watch_unknown && ^{code, done, osc_en, kick} === 1'bx)
      fail($sformatf("unknown output code=%b done=%b osc_en=%b kick=%b",
                     code, done, osc_en, kick));
  end

  // reference edge count over each window
  int  reference = 0;
  bit  counting = 1'b0;
  int  windows_checked = 0;
  bit  check_counts = 1'b0;

  always @(posedge dut.window) begin
    reference = 0;
    counting  = 1'b1;
  end

  always @(negedge dut.window) counting = 1'b0;

  always @(posedge osc) if (counting) reference++;

  always @(negedge dut.ack) begin
    if (check_counts) begin
      windows_checked++;
      if (dut.count > reference + 1 || dut.count + 1 < reference)
        fail($sformatf("count %0d against %0d edges in the window",
                       dut.count, reference));
    end
  end

  // expected codes
  function automatic int predicted_code(input real factor);
    int kept = 0;
    for (int bit_index = 4; bit_index >= 0; bit_index--) begin
      int trial = kept | (1 << bit_index);
      int counts = $rtoi(model_hz(trial, factor) * 64.0 / 32768.0);
      if (counts <= CountTarget)
        kept = trial;
    end
    return kept;
  endfunction

  // a window sees floor or ceil of the ideal count, depending on phase, so
  // both decisions are followed where they differ
  function automatic logic [31:0] possible_codes(input real factor);
    logic [31:0] paths = 32'h1;
    for (int bit_index = 4; bit_index >= 0; bit_index--) begin
      logic [31:0] next = '0;
      for (int kept = 0; kept < 32; kept++) begin
        if (paths[kept]) begin
          int  trial = kept | (1 << bit_index);
          real ideal = model_hz(trial, factor) * 64.0 / 32768.0;
          int  low   = $rtoi(ideal);
          int  high  = (ideal > low) ? low + 1 : low;
          if (low <= CountTarget)
            next[trial] = 1'b1;
          if (high > CountTarget)
            next[kept] = 1'b1;
        end
      end
      paths = next;
    end
    return paths;
  endfunction

  task automatic check_code(input int expected);
    if (code !== expected[4:0])
      fail($sformatf("code %0d, expected %0d", code, expected));
  endtask

  task automatic check_model_code(input real factor);
    int          expected = predicted_code(factor);
    logic [31:0] possible = possible_codes(factor);
    $display("scale %.2f: code %0d, predicted %0d, reachable set %b",
             factor, code, expected, possible);
    if (code !== expected[4:0]) begin
      if (^code === 1'bx || !possible[code])
        fail($sformatf("code %0d, predicted %0d", code, expected));
      else
        $display("note: code %0d differs from the floor prediction %0d, a count lies within one of the target",
                 code, expected);
    end
  endtask

  task automatic check_idle(input string when);
    if (code !== 5'd13 || done !== 1'b0 || osc_en !== 1'b0 || kick !== 1'b0)
      fail($sformatf("%s: code=%b done=%b osc_en=%b kick=%b", when, code,
                     done, osc_en, kick));
  endtask

  // wait for done, counting clock edges from the caller's reference point
  task automatic wait_done(output int cycles);
    logic last_osc_en;
    cycles = 0;
    last_osc_en = osc_en;
    while (done !== 1'b1 && cycles < CycleLimit) begin
      @(posedge clk);
      cycles++;
      #1;
      if (done === 1'b1 && !(last_osc_en === 1'b1 && osc_en === 1'b0))
        fail("osc_en did not fall with done");
      last_osc_en = osc_en;
    end
    if (done !== 1'b1)
      fail($sformatf("no done within %0d cycles", CycleLimit));
  endtask

  task automatic check_cycles(input int cycles, input int tolerance);
    $display("done after %0d cycles", cycles);
    if (cycles < CalCycles - tolerance || cycles > CalCycles + tolerance)
      fail($sformatf("done after %0d cycles, expected %0d +/- %0d", cycles,
                     CalCycles, tolerance));
  endtask

  task automatic off_edge_delay();
    #(ClkPeriod * (0.1 + 0.8 * random_unit()));
  endtask

  task automatic release_reset();
    off_edge_delay();
    rstn = 1'b1;
  endtask

  task automatic calibrate(input int tolerance);
    int cycles;
    release_reset();
    wait_done(cycles);
    check_cycles(cycles, tolerance);
  endtask

  task automatic hold_cycles(input int cycles);
    repeat (cycles) @(posedge clk);
  endtask

  // start-up sequence
  task automatic check_start();
    int cycles = 0;
    release_reset();
    while (osc_en !== 1'b1 && cycles < 10) begin
      @(posedge clk);
      cycles++;
      #1;
    end
    $display("osc_en after %0d cycles", cycles);
    if (cycles != 3)
      fail($sformatf("osc_en rose after %0d cycles, expected 3", cycles));
    if (kick !== 1'b1 || code !== 5'd16)
      fail($sformatf("at start kick=%b code=%0d", kick, code));
    repeat (8) begin
      @(posedge clk);
      cycles++;
      #1;
      if (cycles < 11 && kick !== 1'b1)
        fail($sformatf("kick low after %0d cycles", cycles));
    end
    if (kick !== 1'b0)
      fail("kick high after 8 cycles");
  endtask

  // cases
  task automatic run_scale(input real factor);
    scale = factor;
    hold_cycles(3);
    check_counts = 1'b1;
    calibrate(1);
    check_model_code(factor);
    if (windows_checked != 5)
      fail($sformatf("%0d windows checked, expected 5", windows_checked));
  endtask

  task automatic run_timing();
    int cycles;
    hold_cycles(3);
    check_counts = 1'b1;
    check_start();
    wait_done(cycles);
    cycles += 11;
    check_cycles(cycles, 1);
    check_code(13);
    hold_cycles(50);
    if (done !== 1'b1 || code !== 5'd13 || osc_en !== 1'b0)
      fail("result not held after done");
  endtask

  // exactly 126 or 127 periods in a window, whatever the phase
  task automatic run_threshold(input int counts, input int expected);
    fixed_hz = counts * 32768.0 / 64.0;
    osc_mode = OscFixed;
    hold_cycles(3);
    check_counts = 1'b1;
    calibrate(1);
    check_code(expected);
    if (windows_checked != 5)
      fail($sformatf("%0d windows checked, expected 5", windows_checked));
  endtask

  task automatic run_stalled(input int mode);
    osc_mode = mode;
    hold_cycles(3);
    calibrate(1);
    check_code(31);
  endtask

  // at scale 1.30 the first window reads 175 counts and clears bit 4, then
  // the oscillator stops between windows or inside the first one
  task automatic run_stall(input int stop_cycle, input int expected);
    int cycles;
    scale = 1.30;
    hold_cycles(3);
    release_reset();
    hold_cycles(stop_cycle);
    osc_mode = OscLow;
    wait_done(cycles);
    check_cycles(cycles + stop_cycle, 1);
    check_code(expected);
  endtask

  task automatic run_abort(input bit by_reset);
    int cycles;
    hold_cycles(3);
    release_reset();
    hold_cycles(150 + $unsigned($random(seed)) % 200);
    off_edge_delay();
    if (by_reset) begin
      rstn = 1'b0;
      #1;
      check_idle("just after rstn fell");
    end else begin
      en = 1'b0;
      hold_cycles(3);
      #1;
      check_idle("3 cycles after en fell");
    end
    hold_cycles(20);
    check_idle("while stopped");
    if (by_reset) begin
      calibrate(1);
    end else begin
      off_edge_delay();
      en = 1'b1;
      wait_done(cycles);
      check_cycles(cycles, 2);
    end
    check_code(13);
  endtask

  task automatic run_rerun();
    int cycles;
    int first_code;
    scale = 0.75;
    hold_cycles(3);
    calibrate(1);
    first_code = code;
    hold_cycles(10);
    off_edge_delay();
    en = 1'b0;
    hold_cycles(3);
    #1;
    check_idle("3 cycles after en fell");
    hold_cycles(10);
    off_edge_delay();
    en = 1'b1;
    hold_cycles(3);
    #1;
    if (done !== 1'b0 || osc_en !== 1'b1)
      fail("search did not restart");
    wait_done(cycles);
    check_cycles(cycles + 3, 2);
    if (code !== first_code[4:0])
      fail($sformatf("second code %0d, first %0d", code, first_code));
    check_model_code(0.75);
  endtask

  task automatic run_unknown_inputs();
    rstn = 1'bx;
    en = 1'bx;
    osc_mode = OscUnknown;
    #50us;
    osc_mode = OscNoise;
    repeat (20) begin
      #(random_unit() * 5000.0);
      en = ($unsigned($random(seed)) % 2) ? 1'b1 : 1'bx;
      rstn = ($unsigned($random(seed)) % 2) ? 1'bx : 1'b1;
    end
    off_edge_delay();
    rstn = 1'b0;
    #1;
    check_idle("just after rstn fell");
    @(posedge clk);
    #1;
    check_idle("one edge after rstn fell");
    en = 1'b1;
    osc_mode = OscModel;
    hold_cycles(5);
    calibrate(1);
    check_code(13);
  endtask

  initial begin
    void'($value$plusargs("case=%s", name));
    void'($value$plusargs("seed=%d", seed));

    if (name != "unknown_inputs") begin
      rstn = 1'b0;
      en = 1'b1;
    end

    if (name == "scale_100")
      run_scale(1.00);
    else if (name == "scale_075")
      run_scale(0.75);
    else if (name == "scale_130")
      run_scale(1.30);
    else if (name == "timing")
      run_timing();
    else if (name == "count_126")
      run_threshold(126, 31);
    else if (name == "count_127")
      run_threshold(127, 0);
    else if (name == "slow_osc")
      run_stalled(OscFixed);
    else if (name == "stuck_low")
      run_stalled(OscLow);
    else if (name == "stuck_high")
      run_stalled(OscHigh);
    else if (name == "stall_between")
      run_stall(153, 15);
    else if (name == "stall_window")
      run_stall(120, 31);
    else if (name == "en_abort")
      run_abort(1'b0);
    else if (name == "en_rerun")
      run_rerun();
    else if (name == "rstn_abort")
      run_abort(1'b1);
    else if (name == "unknown_inputs")
      run_unknown_inputs();
    else
      fail($sformatf("unknown case '%s'", name));

    hold_cycles(2);
    #1;
    if (failures == 0)
      $display("PASS %s", name);
    else
      $display("FAIL %s: %s", name, first_failure);
    $finish(0);
  end

endmodule
