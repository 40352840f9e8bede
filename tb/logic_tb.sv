`timescale 1ps/1fs
module logic_tb;

  localparam real RefPeriodPs = 8000.0;
  localparam int  LockLimit   = 12500; // 100 us of reference cycles
  localparam int  AcquireTimeout = 4000; // the top's default
  localparam int  Tt = 0;
  localparam int  Ss = 1;
  localparam int  Ff = 2;

  // sequencer states
  localparam logic [3:0] StateSearch  = 4'd2;
  localparam logic [3:0] StateRestart = 4'd3;
  localparam logic [3:0] StateAcquire = 4'd4;
  localparam logic [3:0] StateTrack   = 4'd5;
  localparam logic [3:0] StateFailed  = 4'd6;

  // register map
  localparam logic [2:0] RegControl = 3'd0;
  localparam logic [2:0] RegCoarse  = 3'd1;
  localparam logic [2:0] RegFine    = 3'd2;
  localparam logic [2:0] RegStatus  = 3'd4;
  localparam logic [2:0] RegDccTrim = 3'd7;

  logic              ref_clk = 1'b0;
  logic              rst_n;  // unknown until the first case, so its fall resets every flop
  logic              halt = 1'b0;
  logic [2:0]        reg_addr = '0;
  logic [7:0]        reg_wdata = '0;
  logic              reg_we = 1'b0;
  logic [7:0]        reg_rdata;
  logic [7:0]        tdc_q;
  logic              div_clk;
  logic [5:0]        coarse;
  logic [31:0]       fine;
  logic              div_rst;
  logic              bias_settle;
  logic              lock;
  logic              ready;
  logic [5:0]        dcc_trim;
  logic              duty_hi;
  logic signed [4:0] dbg_code;
  logic [17:0]       dbg_integ;
  logic              dbg_track;
  logic [3:0]        dbg_state;
  logic              dbg_cal_fail;
  logic              dbg_loop_enable;
  real               dco_hz;
  real               div_edge_ps;

  // DUT AND MODELS
  bomrell_ctrl u_dut (
    .ref_clk        (ref_clk),
    .rst_n          (rst_n),
    .div_clk        (div_clk),
    .tdc_q          (tdc_q),
    .duty_hi        (duty_hi),
    .reg_addr       (reg_addr),
    .reg_wdata      (reg_wdata),
    .reg_we         (reg_we),
    .reg_rdata      (reg_rdata),
    .coarse         (coarse),
    .fine           (fine),
    .div_rst        (div_rst),
    .bias_settle    (bias_settle),
    .lock           (lock),
    .ready          (ready),
    .dcc_trim       (dcc_trim),
    .dbg_code       (dbg_code),
    .dbg_integ      (dbg_integ),
    .dbg_track      (dbg_track),
    .dbg_state      (dbg_state),
    .dbg_cal_fail   (dbg_cal_fail),
    .dbg_loop_enable(dbg_loop_enable)
  );

  dco_rnm u_dco (
    .coarse (coarse),
    .fine   (fine),
    .freq_hz(dco_hz)
  );

  divider_rnm u_divider (
    .freq_hz(dco_hz),
    .div_rst(div_rst),
    .halt   (halt),
    .div_clk(div_clk),
    .edge_ps(div_edge_ps)
  );

  tdc_rnm u_tdc (
    .ref_clk    (ref_clk),
    .div_clk    (div_clk),
    .div_edge_ps(div_edge_ps),
    .tdc_q      (tdc_q)
  );

  // REFERENCE
  always #(RefPeriodPs / 2.0) ref_clk = ~ref_clk;

  // CASE RECORD
  string case_name = "";
  int    cases = 0;
  int    failures = 0;
  int    cycle = 0;          // reference cycles since the release
  int    lock_cycle = -1;    // first lock
  int    lock_drops = 0;
  int    searches = 0;       // band search starts, from the top's start pulse
  int    returns = 0;        // acquire or track back to the search
  int    losses = 0;         // loss-of-lock events, from the top's loss flag
  int    enable_cycle = -1;  // last entry into acquire
  int    first_return = -1;  // cycles from the enable to the first return
  bit    loss_before = 1'b0;
  bit    trace_handovers = 1'b0;
  int    handovers = 0;      // coarse steps in track
  int    unknown = 0;        // cycles with an unknown output
  int    assertion_errors = 0;
  int    window_code = 0;    // largest |code| in the watch window
  bit    watching = 1'b0;
  int    fine_low = 99;      // fine count after lock
  int    fine_high = -1;
  real   worst_error_ps = 0.0; // largest |e| after lock
  bit    slip_armed = 1'b0;
  real   restart_ps = 0.0;
  int    div_edges = 0;
  int    worst_slip = 0;
  int    first_slip_cycle = -1; // first slip in the case, kept through a restart
  logic [3:0] state_before = '0;
  logic       lock_before = 1'b0;
  logic [5:0] coarse_before = '0;
  real   ref_rise_ps = 0.0;

  function automatic int ones(input logic [31:0] bits);
    return $countones(bits);
  endfunction

  function automatic int abs_int(input int value);
    return value < 0 ? -value : value;
  endfunction

  // Each output is tested on its own. A single $isunknown of their
  // concatenation read as unknown in Icarus 13 with every bit known.
  function automatic bit outputs_unknown();
    return $isunknown(reg_rdata) || $isunknown(coarse) || $isunknown(fine) ||
           $isunknown(div_rst) || $isunknown(bias_settle) || $isunknown(lock) || $isunknown(ready) || $isunknown(dcc_trim) ||
           $isunknown(dbg_code) || $isunknown(dbg_integ) || $isunknown(dbg_track) ||
           $isunknown(dbg_state) || $isunknown(dbg_cal_fail) || $isunknown(dbg_loop_enable);
  endfunction

  // MONITORS
  always @(posedge ref_clk) begin : cycle_monitor
    ref_rise_ps = $realtime;
    if (rst_n) begin
      cycle++;

      if (outputs_unknown()) begin
        if (unknown == 0)
          $display("%s: unknown output at cycle %0d: rdata %b coarse %b fine %b div_rst %b lock %b dcc_trim %b code %b integ %b track %b state %b cal_fail %b enable %b",
                   case_name, cycle, reg_rdata, coarse, fine, div_rst, lock, dcc_trim, dbg_code,
                   dbg_integ, dbg_track, dbg_state, dbg_cal_fail, dbg_loop_enable);
        unknown++;
      end else begin
        if (lock && lock_cycle < 0) lock_cycle = cycle;
        if (!lock && lock_before) begin
          lock_drops++;
          if (trace_handovers)
            $display("%s: lock fell at %0.2f us, coarse %0d, integrator %0.2f units, worst |e| %0.1f ps",
                     case_name, cycle * RefPeriodPs * 1.0e-6, coarse, dbg_integ / 4096.0,
                     worst_error_ps);
        end
        if (u_dut.search_start) searches++;
        if (u_dut.loss && !loss_before) losses++;
        if (dbg_state == StateAcquire && state_before != StateAcquire) enable_cycle = cycle;
        if (dbg_state == StateSearch &&
            (state_before == StateAcquire || state_before == StateTrack)) begin
          if (returns == 0) first_return = cycle - enable_cycle;
          returns++;
        end
        if (dbg_state == StateTrack && state_before == StateTrack && coarse != coarse_before) begin
          handovers++;
          if (trace_handovers)
            $display("%s: handover %0d at %0.2f us, coarse %0d to %0d, integrator %0.2f units, code %0d",
                     case_name, handovers, cycle * RefPeriodPs * 1.0e-6, coarse_before, coarse,
                     dbg_integ / 4096.0, dbg_code);
        end
        if (watching && abs_int(int'(dbg_code)) > window_code) window_code = abs_int(int'(dbg_code));
        if (lock_cycle >= 0 && lock) begin
          if (ones(fine) < fine_low) fine_low = ones(fine);
          if (ones(fine) > fine_high) fine_high = ones(fine);
        end
        if (dbg_state == StateSearch) slip_armed = 1'b0;
      end

      state_before = dbg_state;
      lock_before = lock;
      loss_before = u_dut.loss;
      coarse_before = coarse;
    end
  end

  // The phase error is taken against the nearest reference edge, and a slip is
  // counted when the nearest edge is not the one that the div_clk edge count
  // since the restart expects. Slips count from the last restart only, since an
  // acquisition that times out may slip on its way back to the search.
  always @(negedge div_rst) begin : restart_monitor
    if (dbg_state == StateRestart) begin
      slip_armed = 1'b1;
      restart_ps = $realtime;
      div_edges = 0;
      worst_slip = 0;
    end
  end

  always @(posedge div_clk) begin : phase_monitor
    real error_ps;
    int  nearest;
    error_ps = div_edge_ps - ref_rise_ps;
    if (error_ps > RefPeriodPs / 2.0) error_ps -= RefPeriodPs;
    if (lock_cycle >= 0 && (error_ps < 0 ? -error_ps : error_ps) > worst_error_ps)
      worst_error_ps = error_ps < 0 ? -error_ps : error_ps;
    if (slip_armed) begin
      div_edges++;
      nearest = int'((div_edge_ps - restart_ps) / RefPeriodPs);
      if (abs_int(nearest - div_edges) > worst_slip) worst_slip = abs_int(nearest - div_edges);
      if (worst_slip > 0 && first_slip_cycle < 0) first_slip_cycle = cycle;
    end
  end

  // DUTY MODEL
  // duty = d0 + gain x (code - 32) + drift, from the pin code of 20 ns ago.
  // duty_hi is unknown until the case's first lock, as a detector that
  // settles with the PLL would be.
  localparam real DetectorDelayPs = 20000.0;

  real        duty_d0 = 50.0;     // %
  real        duty_gain = 0.4;    // % a code
  real        duty_offset = 0.0;  // detector threshold above 50 %
  real        duty_drift = 0.0;   // % a us
  real        duty_from_ps = 0.0;
  logic [5:0] duty_code = 6'd32;

  always @(dcc_trim) duty_code <= #(DetectorDelayPs) dcc_trim;

  function automatic real duty_at(input int code);
    return duty_d0 + duty_gain * (code - 32) + duty_drift * ($realtime - duty_from_ps) * 1.0e-6;
  endfunction

  task automatic detect();
    duty_hi = lock_cycle < 0 ? 1'bx : duty_at(duty_code) > 50.0 + duty_offset;
  endtask

  always @(duty_code) detect();

  always @(posedge ref_clk) begin : detector
    #2900;
    detect();
  end

  // ASSERTIONS
  always @(posedge ref_clk) begin : code_checks
    if (rst_n && !outputs_unknown()) begin
      assert (fine == 32'((33'd1 << ones(fine)) - 33'd1))
      else begin
        $error("%s: fine %h is not a thermometer code", case_name, fine);
        assertion_errors++;
      end
      assert (!lock || dbg_track)
      else begin
        $error("%s: lock without track", case_name);
        assertion_errors++;
      end
      assert (!ready || lock)
      else begin
        $error("%s: ready without lock", case_name);
        assertion_errors++;
      end
      assert (!ready || u_dut.u_dcc_trim.state_q != u_dut.u_dcc_trim.Search)
      else begin
        $error("%s: ready during the trim search", case_name);
        assertion_errors++;
      end
      assert (!dbg_loop_enable || (dbg_code[0] && dbg_code >= -7 && dbg_code <= 9))
      else begin
        $error("%s: code %0d is not an odd code of -7 to +9", case_name, dbg_code);
        assertion_errors++;
      end
      assert (!(state_before == StateTrack && dbg_state == StateTrack) ||
              abs_int(int'(coarse) - int'(coarse_before)) <= 1)
      else begin
        $error("%s: coarse jumped from %0d to %0d in track", case_name, coarse_before, coarse);
        assertion_errors++;
      end
    end
  end

  // CASE STEPS
  task automatic cycles(input int count);
    repeat (count) @(posedge ref_clk);
  endtask

  task automatic write_register(input logic [2:0] addr, input logic [7:0] data);
    @(negedge ref_clk);
    reg_addr = addr;
    reg_wdata = data;
    reg_we = 1'b1;
    @(negedge ref_clk);
    reg_we = 1'b0;
  endtask

  // Models are set while rst_n is low, and the release comes 1 ns after a
  // falling reference edge.
  task automatic start_case(input string name, input int corner, input int start_index,
                            input real start_phase_ps);
    case_name = name;
    rst_n = 1'b0;
    halt = 1'b0;
    reg_we = 1'b0;
    u_dco.configure(corner);
    u_divider.configure(corner, start_index, start_phase_ps);
    u_tdc.configure(corner);
    cycles(4);
    cycle = 0;
    lock_cycle = -1;
    lock_drops = 0;
    searches = 0;
    returns = 0;
    losses = 0;
    enable_cycle = -1;
    first_return = -1;
    loss_before = 1'b0;
    trace_handovers = 1'b0;
    handovers = 0;
    unknown = 0;
    assertion_errors = 0;
    window_code = 0;
    watching = 1'b0;
    fine_low = 99;
    fine_high = -1;
    worst_error_ps = 0.0;
    slip_armed = 1'b0;
    worst_slip = 0;
    first_slip_cycle = -1;
    state_before = '0;
    lock_before = 1'b0;
    duty_d0 = 50.0;
    duty_gain = 0.4;
    duty_offset = 0.0;
    duty_drift = 0.0;
    @(negedge ref_clk);
    #1000;
    rst_n = 1'b1;
  endtask

  task automatic wait_lock(input int limit);
    while (lock_cycle < 0 && cycle < limit) @(posedge ref_clk);
  endtask

  function automatic real lock_us();
    return lock_cycle * RefPeriodPs * 1.0e-6;
  endfunction

  task automatic finish_case(input bit ok, input string detail);
    bit pass;
    cases++;
    pass = ok && unknown == 0 && assertion_errors == 0;
    $display("%s %s: %s, unknown cycles %0d, assertion errors %0d", pass ? "PASS" : "FAIL",
             case_name, detail, unknown, assertion_errors);
    if (!pass) failures++;
  endtask

  function automatic string record();
    return $sformatf("lock %0.2f us, lock drops %0d, searches %0d, returns %0d, losses %0d, slips %0d, worst |e| after lock %0.1f ps",
                     lock_cycle < 0 ? -1.0 : lock_us(), lock_drops, searches, returns, losses,
                     worst_slip, worst_error_ps);
  endfunction

  // Frequency of 4.0 GHz placed at a code and fine count of the model.
  function automatic real offset_for(input int coarse_code, input real fine_count);
    real low;
    real high;
    low = u_dco.count_hz(6'(coarse_code), int'($floor(fine_count)));
    high = u_dco.count_hz(6'(coarse_code), int'($floor(fine_count)) + 1);
    return 4.0e9 - (low + (high - low) * (fine_count - $floor(fine_count)));
  endfunction

  // Coarse code whose fine count 16 lies nearest 4.0 GHz.
  function automatic int centre_code();
    int best;
    best = 0;
    for (int code = 1; code < 64; code++)
      if ((u_dco.count_hz(6'(code), 16) - 4.0e9 < 0 ? 4.0e9 - u_dco.count_hz(6'(code), 16)
                                                    : u_dco.count_hz(6'(code), 16) - 4.0e9) <
          (u_dco.count_hz(6'(best), 16) - 4.0e9 < 0 ? 4.0e9 - u_dco.count_hz(6'(best), 16)
                                                    : u_dco.count_hz(6'(best), 16) - 4.0e9))
        best = code;
    return best;
  endfunction

  // CASES
  task automatic cold_start(input int corner, input string corner_name);
    bit ok;
    start_case({"cold_start_", corner_name}, corner, 0, 0.0);
    wait_lock(LockLimit);
    if (lock_cycle >= 0) cycles(1000);
    ok = lock_cycle >= 0 && lock_drops == 0 && returns == 0 && worst_slip == 0;
    finish_case(ok, record());
    if (lock_cycle >= 0) $display("lock_us_%s = %0.3f", corner_name, lock_us());
    else $display("lock_us_%s = failed", corner_name);
  endtask

  // R4: 4.0 GHz moved across one coarse step in tenths, each from several
  // start phases of div_clk against the count windows. only_phase of -1 runs
  // every phase.
  task automatic search_sweep(input int corner, input string corner_name, input int phases,
                              input int only_phase);
    bit ok;
    int code;
    real step_hz;
    for (int tenth = 0; tenth < 10; tenth++) begin
      for (int phase = 0; phase < phases; phase++) begin
        if (only_phase >= 0 && phase != only_phase) continue;
        start_case($sformatf("search_sweep_%s_t%0d_p%0d", corner_name, tenth, phase), corner,
                   phase % 8, phase * RefPeriodPs / phases);
        code = centre_code();
        step_hz = u_dco.count_hz(6'(code + 1), 16) - u_dco.count_hz(6'(code), 16);
        u_dco.set_offset(tenth * step_hz / 10.0);
        wait_lock(LockLimit);
        if (lock_cycle >= 0) cycles(1000);
        ok = lock_cycle >= 0 && lock_drops == 0 && searches == 1 && worst_slip == 0 &&
             fine_low >= 4 && fine_high <= 28;
        finish_case(ok, $sformatf("%s, fine %0d to %0d after lock", record(), fine_low,
                                  fine_high));
      end
    end
  endtask

  // R5: every divider restart lands 300 ps off the reference edge.
  task automatic restart_error(input string name, input real error_ps);
    bit ok;
    start_case(name, Tt, 0, 0.0);
    u_divider.set_first_edge(error_ps);
    wait_lock(LockLimit);
    if (lock_cycle >= 0) cycles(1000);
    ok = lock_cycle >= 0 && lock_drops == 0 && returns == 0 && losses == 0 && searches == 1 &&
         worst_slip == 0;
    finish_case(ok, record());
  endtask

  // R5: manual mode from the bias wait with a coarse code one step off and out
  // of the fine bank's reach, so acquisition must time out and search.
  task automatic coarse_override();
    bit ok;
    int code;
    start_case("coarse_override", Tt, 0, 0.0);
    code = centre_code();
    u_dco.set_offset(offset_for(code, 24.0));
    cycles(8);
    write_register(RegCoarse, 8'(code - 1));
    write_register(RegFine, 8'h40);
    write_register(RegControl, 8'h01);
    wait_lock(LockLimit + 8000);
    if (lock_cycle >= 0) cycles(1000);
    ok = lock_cycle >= 0 && returns == 1 && losses == 0 && searches == 1 && lock_drops == 0 &&
         worst_slip == 0 && first_return >= AcquireTimeout - 2 && first_return <= AcquireTimeout + 2;
    finish_case(ok, $sformatf("override %0d, right code %0d or %0d, back to the search %0d cycles after the enable, %s",
                              code - 1, code, code + 1, first_return, record()));
  endtask

  // R5: the whole range lies above (or below) 4.0 GHz.
  task automatic range_miss(input string name, input bit above);
    bit ok;
    bit failed;
    start_case(name, Tt, 0, 0.0);
    if (above) u_dco.set_offset(4.0e9 - u_dco.count_hz(6'd0, 0) + 20.0e6);
    else u_dco.set_offset(4.0e9 - u_dco.count_hz(6'd63, 32) - 20.0e6);
    while (dbg_state != StateFailed && cycle < 8 * LockLimit) @(posedge ref_clk);
    failed = dbg_state == StateFailed;
    cycles(200);
    ok = failed && dbg_cal_fail && !lock && lock_cycle < 0 && !outputs_unknown();
    finish_case(ok, $sformatf("cal_fail %b after %0d searches, %0d cycles, lock %b, coarse %0d",
                              dbg_cal_fail, searches, cycle, lock, coarse));
  endtask

  // R1: the DCO ramps by two fine units over the given cycles, up and then
  // down. Over 2000 cycles the ramp is faster than the track integrator can
  // follow at abs(code) <= 1; over 20000 it is about half that rate.
  task automatic ramp(input string name, input int ramp_cycles);
    bit ok;
    real unit_hz;
    real rate;
    start_case(name, Tt, 0, 0.0);
    wait_lock(LockLimit);
    cycles(200);
    unit_hz = u_dco.count_hz(coarse, 17) - u_dco.count_hz(coarse, 16);
    rate = 2.0 * unit_hz / (ramp_cycles * RefPeriodPs * 1.0e-12);
    watching = 1'b1;
    u_dco.set_drift(rate);
    cycles(ramp_cycles);
    u_dco.set_drift(-rate);
    cycles(ramp_cycles);
    u_dco.set_drift(0.0);
    cycles(500);
    ok = lock_cycle >= 0 && window_code <= 1 && lock_drops == 0 && returns == 0;
    finish_case(ok, $sformatf("largest |code| %0d in the ramps, %s", window_code, record()));
  endtask

  // Second review, case 1: drift through the carry at 31/32 and the next step,
  // with bit 5 heavy and bits 0 to 4 light by 0.1 LSB each. +lower_error=N
  // sets the lower bits' error in thousandths of an LSB, to find the margin.
  task automatic handover_carry();
    bit ok;
    int start_coarse;
    int lower_error;
    if (!$value$plusargs("lower_error=%d", lower_error)) lower_error = 100;
    start_case("handover_carry", Tt, 0, 0.0);
    trace_handovers = 1'b1;
    u_dco.set_weight_error(5, 0.1);
    for (int b = 0; b < 5; b++) u_dco.set_weight_error(b, -lower_error / 1000.0);
    u_dco.set_offset(offset_for(31, 20.0));
    wait_lock(LockLimit);
    cycles(200);
    start_coarse = coarse;
    u_dco.set_drift(-5.0e10);
    while (handovers < 2 && cycle < lock_cycle + 80000) @(posedge ref_clk);
    u_dco.set_drift(0.0);
    cycles(1000);
    // Exactly two steps, both up, so a step back to 31 does not count.
    ok = lock_cycle >= 0 && start_coarse == 31 && handovers == 2 && coarse == 33 &&
         lock_drops == 0 && returns == 0 && worst_slip == 0;
    finish_case(ok, $sformatf("coarse %0d to %0d, %0d handovers, %s", start_coarse, coarse,
                              handovers, record()));
  endtask

  // L5: a 2 MHz step of the DCO in track, up and then back.
  task automatic step_2mhz();
    bit ok;
    start_case("step_2mhz", Tt, 0, 0.0);
    wait_lock(LockLimit);
    cycles(200);
    u_dco.set_offset(2.0e6);
    cycles(1000);
    u_dco.set_offset(0.0);
    cycles(1000);
    ok = lock_cycle >= 0 && lock_drops == 0 && returns == 0 && worst_slip == 0;
    finish_case(ok, record());
  endtask

  // DCO steps in track that the loop may not follow. Without a lock drop
  // there must be no slip. A drop must come before the first slip or within
  // 5 us of it, and the loop must lock again with the step still on.
  localparam int SlipDetectLimit = 625;
  localparam int RelockLimit     = 12500;

  task automatic slip_step(input string name, input real step_hz);
    bit ok;
    int step_cycle;
    int drop_cycle;
    int slip_cycle;
    string when;
    start_case(name, Tt, 0, 0.0);
    wait_lock(LockLimit);
    cycles(200);
    step_cycle = cycle;
    drop_cycle = -1;
    u_dco.set_offset(step_hz);
    repeat (1000) begin
      @(posedge ref_clk);
      if (!lock && drop_cycle < 0) drop_cycle = cycle;
    end
    slip_cycle = first_slip_cycle;
    if (drop_cycle >= 0) begin
      while (!lock && cycle < drop_cycle + RelockLimit) @(posedge ref_clk);
    end
    if (drop_cycle < 0) begin
      ok = lock_cycle >= 0 && slip_cycle < 0;
      finish_case(ok, $sformatf("no lock drop, %s", record()));
    end else begin
      ok = (slip_cycle < 0 || drop_cycle - slip_cycle <= SlipDetectLimit) && lock;
      when = "before any slip";
      if (slip_cycle >= 0) begin
        when = $sformatf("%0.3f us after the first slip", (drop_cycle - slip_cycle) * RefPeriodPs * 1.0e-6);
        $display("loss_detect_us_%s = %0.3f", name, (drop_cycle - slip_cycle) * RefPeriodPs * 1.0e-6);
      end
      finish_case(ok, $sformatf("lock low %0.3f us after the step, %s, locked again at %0.2f us, %s",
                                (drop_cycle - step_cycle) * RefPeriodPs * 1.0e-6, when,
                                cycle * RefPeriodPs * 1.0e-6, record()));
    end
    u_dco.set_offset(0.0);
  endtask

  // Second review, case 3: div_clk stops in lock, and lock must fall within
  // two 32-cycle activity checks and the synchroniser.
  localparam int StopLimit = 66;

  task automatic div_stop();
    bit ok;
    int stop_cycle;
    int drop_cycle;
    start_case("div_stop", Tt, 0, 0.0);
    wait_lock(LockLimit);
    cycles(100);
    halt = 1'b1;
    stop_cycle = cycle;
    drop_cycle = -1;
    repeat (400) begin
      @(posedge ref_clk);
      if (!lock && drop_cycle < 0) drop_cycle = cycle;
      if (lock && drop_cycle >= 0) drop_cycle = -2;
    end
    ok = lock_cycle >= 0 && drop_cycle > 0 && drop_cycle - stop_cycle <= StopLimit;
    finish_case(ok, $sformatf("lock fell %0d cycles after div_clk stopped, %s",
                              drop_cycle < 0 ? drop_cycle : drop_cycle - stop_cycle, record()));
    halt = 1'b0;
  endtask

  // DUTY-CYCLE TRIM
  // The search takes 49 cycles from lock, so 60 cycles after lock the code is
  // final. Each case checks the code against a successive approximation on
  // the static duty model and against the code nearest 50 %.
  localparam int DccSearchWait = 60;
  localparam int DccRefresh    = 4096;

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic int sar_code();
    int code = 0;
    for (int b = 5; b >= 0; b--)
      if (!(duty_at(code | (1 << b)) > 50.0 + duty_offset)) code |= 1 << b;
    return code;
  endfunction

  function automatic int best_code();
    int best = 0;
    for (int code = 1; code < 64; code++)
      if (magnitude(duty_at(code) - 50.0) < magnitude(duty_at(best) - 50.0)) best = code;
    return best;
  endfunction

  task automatic set_duty_drift(input real rate);
    duty_d0 = duty_at(32);
    duty_drift = rate;
    duty_from_ps = $realtime;
  endtask

  task automatic read_register(input logic [2:0] addr, output logic [7:0] data);
    @(negedge ref_clk);
    reg_addr = addr;
    #1000;
    data = reg_rdata;
    reg_addr = RegControl;
  endtask

  task automatic dcc_search(input string name, input int corner, input real d0, input real gain,
                            input real offset);
    bit ok;
    logic [7:0] readback;
    int expected;
    int best;
    start_case(name, corner, 0, 0.0);
    duty_d0 = d0;
    duty_gain = gain;
    duty_offset = offset;
    wait_lock(LockLimit);
    cycles(DccSearchWait);
    read_register(RegDccTrim, readback);
    expected = sar_code();
    best = best_code();
    ok = lock_cycle >= 0 && int'(dcc_trim) == expected && abs_int(int'(dcc_trim) - best) <= 1 &&
         readback == {2'b00, dcc_trim} && lock_drops == 0;
    finish_case(ok, $sformatf("d0 %0.1f %%, %0.1f %% a code, offset %0.2f %%: code %0d, expected %0d, best %0d, duty %0.2f %%, read-back %h, lock %0.2f us",
                              d0, gain, offset, dcc_trim, expected, best, duty_at(int'(dcc_trim)),
                              readback, lock_us()));
  endtask

  // Review item 5: a part that locks cold and warms up. The duty drifts by
  // 2 % over 500 us from the searched code, and holds for 100 us after.
  task automatic dcc_ramp(input string name, input int corner, input real gain, input real offset,
                          input real change);
    bit ok;
    logic [7:0] readback;
    int start_code;
    real worst;
    start_case(name, corner, 0, 0.0);
    duty_d0 = 49.8;
    duty_gain = gain;
    duty_offset = offset;
    wait_lock(LockLimit);
    cycles(DccSearchWait);
    start_code = int'(dcc_trim);
    set_duty_drift(change / 500.0);
    worst = 0.0;
    for (int n = 1; n <= 62500 + 12500; n++) begin
      @(posedge ref_clk);
      if (n == 62500) set_duty_drift(0.0);
      if (magnitude(duty_at(int'(dcc_trim)) - 50.0) > worst)
        worst = magnitude(duty_at(int'(dcc_trim)) - 50.0);
    end
    read_register(RegDccTrim, readback);
    ok = lock_cycle >= 0 && worst <= 2.0 && abs_int(int'(dcc_trim) - start_code) >= 4 &&
         abs_int(int'(dcc_trim) - best_code()) <= 1 && !readback[7] && lock_drops == 0;
    finish_case(ok, $sformatf("%0.1f %% over 500 us at %0.1f %% a code: code %0d to %0d, best %0d, worst duty %0.2f %% off 50 %%, limit %b, %s",
                              change, gain, start_code, dcc_trim, best_code(), worst, readback[7],
                              record()));
  endtask

  // d0 out of the trim range: the search ends at the clamp, and dcc_limit
  // is set after the first refresh.
  task automatic dcc_clamp(input string name, input real d0, input int clamp);
    bit ok;
    logic [7:0] early;
    logic [7:0] late;
    start_case(name, Tt, 0, 0.0);
    duty_d0 = d0;
    duty_gain = 0.3;
    wait_lock(LockLimit);
    cycles(DccSearchWait);
    read_register(RegDccTrim, early);
    cycles(2 * DccRefresh);
    read_register(RegDccTrim, late);
    ok = lock_cycle >= 0 && early == {2'b00, 6'(clamp)} && late == {2'b10, 6'(clamp)} &&
         int'(dcc_trim) == clamp && lock_drops == 0;
    finish_case(ok, $sformatf("d0 %0.1f %%: code %0d, read-back %h after the search and %h two refreshes later",
                              d0, dcc_trim, early, late));
  endtask

  // A 20 MHz DCO step drops lock. The code must hold while lock is low, with
  // the duty moved, and a new search must run after the relock.
  task automatic dcc_relock();
    bit ok;
    bit held;
    int first_code;
    int first_expected;
    int drop_cycle;
    start_case("dcc_relock", Tt, 0, 0.0);
    duty_d0 = 47.0;
    first_expected = sar_code();
    wait_lock(LockLimit);
    cycles(DccSearchWait);
    first_code = int'(dcc_trim);
    u_dco.set_offset(20.0e6);
    duty_d0 = 53.0;
    while (lock && cycle < lock_cycle + 2000) @(posedge ref_clk);
    drop_cycle = cycle;
    held = 1'b1;
    while (!lock && cycle < drop_cycle + RelockLimit) begin
      @(posedge ref_clk);
      if (int'(dcc_trim) != first_code) held = 1'b0;
    end
    cycles(DccSearchWait);
    ok = lock && lock_drops == 1 && held && first_code == first_expected &&
         int'(dcc_trim) == sar_code() && int'(dcc_trim) != first_code;
    finish_case(ok, $sformatf("code %0d (expected %0d) held for %0.2f us with lock low, %0d after the relock, expected %0d",
                              first_code, first_expected,
                              (cycle - DccSearchWait - drop_cycle) * RefPeriodPs * 1.0e-6, dcc_trim,
                              sar_code()));
    u_dco.set_offset(0.0);
  endtask

  // Manual trim in lock, then back to automatic, which searches again.
  task automatic dcc_manual();
    bit ok;
    bit held;
    logic [7:0] manual_readback;
    logic [7:0] auto_readback;
    int searched;
    start_case("dcc_manual", Tt, 0, 0.0);
    duty_d0 = 51.0;
    wait_lock(LockLimit);
    cycles(DccSearchWait);
    searched = int'(dcc_trim);
    write_register(RegDccTrim, 8'h40 | 8'd10);
    cycles(2);
    held = 1'b1;
    repeat (2 * DccRefresh) begin
      @(posedge ref_clk);
      if (dcc_trim != 6'd10) held = 1'b0;
    end
    read_register(RegDccTrim, manual_readback);
    write_register(RegDccTrim, 8'd10);
    cycles(DccSearchWait);
    read_register(RegDccTrim, auto_readback);
    ok = lock && lock_drops == 0 && held && manual_readback == 8'h4A && searched == sar_code() &&
         int'(dcc_trim) == searched && auto_readback == {2'b00, dcc_trim};
    finish_case(ok, $sformatf("searched %0d, manual 10 held over two refreshes (read-back %h), %0d after manual off (read-back %h)",
                              searched, manual_readback, dcc_trim, auto_readback));
  endtask

  // READY FLAG
  // Ready must rise within ReadyCycles of lock, and only once the pin has
  // held the search's code for an edge. It must fall at the edge where lock
  // falls and stay low until the next search has ended.
  localparam int ReadyCycles = 6 * 8 + 3;

  int  ready_lock_edge;  // edge at which lock rose
  int  ready_edge;       // edge at which ready rose
  int  ready_pin_code;   // pin code one edge before ready rose
  int  searching_edges;  // edges of the trim search seen with ready low

  // Edge by edge until ready rises, sampled 1 ns after each rising edge.
  task automatic wait_ready(input int limit);
    int pin_before;
    ready_lock_edge = -1;
    ready_edge = -1;
    searching_edges = 0;
    pin_before = int'(dcc_trim);
    while (ready_edge < 0 && cycle < limit) begin
      @(posedge ref_clk);
      #1000;
      if (lock && ready_lock_edge < 0) ready_lock_edge = cycle;
      if (!lock) ready_lock_edge = -1;
      if (u_dut.u_dcc_trim.state_q == u_dut.u_dcc_trim.Search && !ready) searching_edges++;
      if (ready) begin
        ready_edge = cycle;
        ready_pin_code = pin_before;
      end
      pin_before = int'(dcc_trim);
    end
  endtask

  function automatic int ready_delay();
    return ready_edge < 0 || ready_lock_edge < 0 ? -1 : ready_edge - ready_lock_edge;
  endfunction

  task automatic dcc_ready_lock();
    bit ok;
    bit held;
    int delay;
    int code;
    int moves;
    start_case("dcc_ready_lock", Tt, 0, 0.0);
    duty_d0 = 48.7;
    wait_ready(LockLimit + 200);
    delay = ready_delay();
    code = int'(dcc_trim);
    ok = lock_cycle >= 0 && delay > 0 && delay <= ReadyCycles && searching_edges >= 48 &&
         ready_pin_code == sar_code() && code == sar_code();
    set_duty_drift(1.0 / 100.0);
    held = 1'b1;
    moves = 0;
    for (int n = 0; n < 4 * DccRefresh + DccRefresh / 2; n++) begin
      @(posedge ref_clk);
      #1000;
      if (!ready) held = 1'b0;
      if (int'(dcc_trim) != code) moves++;
      code = int'(dcc_trim);
    end
    set_duty_drift(0.0);
    ok &= held && moves >= 1 && lock_drops == 0;
    finish_case(ok, $sformatf("ready %0d edges after lock (%0.3f us), pin %0d an edge before, search %0d edges, held through %0d trim steps, %s",
                              delay, delay * RefPeriodPs * 1.0e-6, ready_pin_code, searching_edges,
                              moves, record()));
  endtask

  task automatic dcc_ready_loss();
    bit ok;
    bit together;
    int first_delay;
    int lock_fall;
    int ready_fall;
    start_case("dcc_ready_loss", Tt, 0, 0.0);
    duty_d0 = 47.0;
    wait_ready(LockLimit + 200);
    first_delay = ready_delay();
    cycles(200);
    u_dco.set_offset(20.0e6);
    duty_d0 = 53.0;
    lock_fall = -1;
    ready_fall = -1;
    while (lock_fall < 0 && cycle < lock_cycle + 3000) begin
      @(posedge ref_clk);
      #1000;
      if (!ready && ready_fall < 0) ready_fall = cycle;
      if (!lock) lock_fall = cycle;
    end
    together = lock_fall >= 0 && ready_fall == lock_fall;
    wait_ready(lock_fall + RelockLimit);
    ok = first_delay > 0 && first_delay <= ReadyCycles && together && ready_delay() > 0 &&
         ready_delay() <= ReadyCycles && searching_edges >= 48 && ready_pin_code == sar_code() &&
         lock_drops == 1;
    finish_case(ok, $sformatf("ready %0d edges after the first lock, lock and ready low at edges %0d and %0d, ready %0d edges after the relock at %0.2f us, pin %0d (expected %0d), %s",
                              first_delay, lock_fall, ready_fall, ready_delay(),
                              ready_lock_edge * RefPeriodPs * 1.0e-6, ready_pin_code, sar_code(),
                              record()));
    u_dco.set_offset(0.0);
  endtask

  // Manual trim: ready follows lock and reads back in status bit 6. Leaving
  // manual trim starts a search, and ready is low until it has ended.
  task automatic dcc_ready_manual();
    bit ok;
    bit held;
    logic [7:0] status_manual;
    logic [7:0] status_search;
    logic [7:0] status_after;
    int leave_edge;
    start_case("dcc_ready_manual", Tt, 0, 0.0);
    duty_d0 = 50.6;
    wait_ready(LockLimit + 200);
    write_register(RegDccTrim, 8'h40 | 8'd12);
    held = 1'b1;
    repeat (DccRefresh) begin
      @(posedge ref_clk);
      #1000;
      if (!ready || dcc_trim != 6'd12) held = 1'b0;
    end
    read_register(RegStatus, status_manual);
    write_register(RegDccTrim, 8'd12);
    leave_edge = cycle;
    fork
      wait_ready(cycle + 200);
      begin
        cycles(10);
        read_register(RegStatus, status_search);
      end
    join
    read_register(RegStatus, status_after);
    ok = held && status_manual[7:6] == 2'b11 && status_search[7:6] == 2'b10 &&
         status_after[7:6] == 2'b11 && ready_edge - leave_edge <= ReadyCycles &&
         searching_edges >= 48 && ready_pin_code == sar_code() && lock_drops == 0;
    finish_case(ok, $sformatf("manual code 12 with ready (status %h), status %h in the search (%0d edges), ready %0d edges after the write (status %h), pin %0d (expected %0d)",
                              status_manual, status_search, searching_edges, ready_edge - leave_edge,
                              status_after, ready_pin_code, sar_code()));
  endtask

  // DEAD BAND
  // A detector whose decision flips at every refresh must leave the code
  // alone. The threshold is moved by a tenth of a code either side of the
  // duty at the searched code, half way through each refresh period.
  bit alternating = 1'b0;

  always @(posedge ref_clk) begin : threshold_alternation
    if (alternating && u_dut.u_dcc_trim.state_q == u_dut.u_dcc_trim.Track &&
        u_dut.u_dcc_trim.timer_q == 12'(DccRefresh / 2))
      duty_offset = -duty_offset;
  end

  task automatic dcc_dead_band_alternate();
    bit ok;
    int code;
    int moves;
    int flips;
    bit last_decision;
    start_case("dcc_dead_band_alternate", Tt, 0, 0.0);
    duty_d0 = 49.3;
    wait_ready(LockLimit + 200);
    code = int'(dcc_trim);
    duty_d0 = 50.0 - duty_gain * (code - 32);
    duty_offset = 0.1 * duty_gain;
    alternating = 1'b1;
    moves = 0;
    flips = 0;
    last_decision = 1'b0;
    for (int n = 0; n < 6 * DccRefresh + DccRefresh / 2; n++) begin
      @(posedge ref_clk);
      #1000;
      if (int'(dcc_trim) != code) moves++;
      if (u_dut.u_dcc_trim.refresh) begin
        if (n > DccRefresh && u_dut.u_dcc_trim.lower != last_decision) flips++;
        last_decision = u_dut.u_dcc_trim.lower;
      end
    end
    alternating = 1'b0;
    duty_offset = 0.0;
    ok = lock_cycle >= 0 && moves == 0 && flips >= 5 && ready && lock_drops == 0;
    finish_case(ok, $sformatf("code %0d, %0d moves over six refreshes with the decision flipping %0d times, %s",
                              code, moves, flips, record()));
  endtask

  // A steady decision: the code moves at the second refresh after the search
  // and then at every second refresh, one code at a time.
  task automatic dcc_dead_band_steady();
    bit ok;
    int code;
    int start_code;
    int first_move;
    int steps;
    int shortest;
    int last_move;
    start_case("dcc_dead_band_steady", Tt, 0, 0.0);
    duty_d0 = 49.3;
    wait_ready(LockLimit + 200);
    start_code = int'(dcc_trim);
    code = start_code;
    duty_d0 = 51.0 - duty_gain * (code - 32);
    first_move = -1;
    last_move = -1;
    shortest = 1 << 30;
    steps = 0;
    for (int n = 1; n <= 10 * DccRefresh + DccRefresh / 2; n++) begin
      @(posedge ref_clk);
      #1000;
      if (int'(dcc_trim) != code) begin
        if (abs_int(int'(dcc_trim) - code) != 1) steps = -100;
        steps++;
        if (first_move < 0) first_move = n;
        if (last_move >= 0 && n - last_move < shortest) shortest = n - last_move;
        last_move = n;
        code = int'(dcc_trim);
      end
    end
    ok = lock_cycle >= 0 && first_move == 2 * DccRefresh - 1 && steps >= 4 &&
         shortest >= 2 * DccRefresh && abs_int(code - best_code()) <= 1 && ready &&
         lock_drops == 0;
    finish_case(ok, $sformatf("code %0d to %0d (best %0d), first step %0d edges after ready, %0d steps at least %0d edges apart, %s",
                              start_code, code, best_code(), first_move, steps, shortest, record()));
  endtask

  // RUN
  int phases = 4;

  // +group=NAME runs one group of cases. +corner=NAME and +phase=M narrow
  // the search sweep to one corner and one start phase, so that the bench
  // can run the sweep as several processes.
  string group = "";
  string only_corner = "";
  int    only_phase = -1;

  function automatic bit selected(input string name);
    return group == "" || group == name;
  endfunction

  function automatic bit sweep_corner(input string name);
    return selected("search_sweep") && (only_corner == "" || only_corner == name);
  endfunction

  initial begin
    if (!$value$plusargs("phases=%d", phases)) phases = 4;
    if (!$value$plusargs("group=%s", group)) group = "";
    if (!$value$plusargs("corner=%s", only_corner)) only_corner = "";
    if (!$value$plusargs("phase=%d", only_phase)) only_phase = -1;
    if (selected("cold_start")) begin
      cold_start(Tt, "tt");
      cold_start(Ss, "ss");
      cold_start(Ff, "ff");
    end
    if (sweep_corner("tt")) search_sweep(Tt, "tt", phases, only_phase);
    if (sweep_corner("ss")) search_sweep(Ss, "ss", phases, only_phase);
    if (sweep_corner("ff")) search_sweep(Ff, "ff", phases, only_phase);
    if (selected("restart")) begin
      restart_error("restart_300ps", 300.0);
      restart_error("restart_minus_300ps", -300.0);
    end
    if (selected("coarse_override")) coarse_override();
    if (selected("range_miss")) begin
      range_miss("range_miss_high", 1'b1);
      range_miss("range_miss_low", 1'b0);
    end
    if (selected("ramp")) begin
      ramp("ramp_2_units", 2000);
      ramp("ramp_2_units_slow", 20000);
    end
    if (selected("handover_carry")) handover_carry();
    if (selected("step_2mhz")) step_2mhz();
    if (selected("div_stop")) div_stop();
    if (selected("slip_step_up")) begin
      slip_step("step_8mhz", 8.0e6);
      slip_step("step_12mhz", 12.0e6);
      slip_step("step_16mhz", 16.0e6);
      slip_step("step_20mhz", 20.0e6);
    end
    if (selected("slip_step_down")) begin
      slip_step("step_minus_8mhz", -8.0e6);
      slip_step("step_minus_12mhz", -12.0e6);
      slip_step("step_minus_16mhz", -16.0e6);
      slip_step("step_minus_20mhz", -20.0e6);
    end
    if (selected("dcc_search_plus")) begin
      dcc_search("dcc_search_44_plus", Tt, 44.1, 0.3, 0.15);
      dcc_search("dcc_search_46_plus", Tt, 46.6, 0.5, 0.15);
      dcc_search("dcc_search_49_plus", Tt, 48.9, 0.3, 0.15);
      dcc_search("dcc_search_51_plus", Tt, 51.3, 0.5, 0.15);
      dcc_search("dcc_search_54_plus", Tt, 53.7, 0.3, 0.15);
      dcc_search("dcc_search_56_plus", Tt, 55.9, 0.5, 0.15);
    end
    if (selected("dcc_search_minus")) begin
      dcc_search("dcc_search_44_minus", Ss, 44.1, 0.5, -0.15);
      dcc_search("dcc_search_46_minus", Ss, 46.6, 0.3, -0.15);
      dcc_search("dcc_search_49_minus", Ss, 48.9, 0.5, -0.15);
      dcc_search("dcc_search_51_minus", Ss, 51.3, 0.3, -0.15);
      dcc_search("dcc_search_54_minus", Ss, 53.7, 0.5, -0.15);
      dcc_search("dcc_search_56_minus", Ss, 55.9, 0.3, -0.15);
    end
    if (selected("dcc_ramp_up")) dcc_ramp("dcc_ramp_up", Tt, 0.4, 0.1, 2.0);
    if (selected("dcc_ramp_down")) dcc_ramp("dcc_ramp_down", Ff, 0.3, -0.1, -2.0);
    if (selected("dcc_clamp")) begin
      dcc_clamp("dcc_clamp_low", 38.0, 63);
      dcc_clamp("dcc_clamp_high", 62.0, 0);
    end
    if (selected("dcc_relock")) dcc_relock();
    if (selected("dcc_manual")) dcc_manual();
    if (selected("dcc_ready")) begin
      dcc_ready_lock();
      dcc_ready_loss();
      dcc_ready_manual();
    end
    if (selected("dcc_dead_band")) begin
      dcc_dead_band_alternate();
      dcc_dead_band_steady();
    end
    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
