// Filter, modulator, handover and lock detection driven by a code and div_clk count file, one line a cycle out.
`timescale 1ns/1ps
module loop_arith_tb;

  localparam int Width = 18;

  logic                    clk = 1'b0;
  logic                    rst_n = 1'b0;
  logic                    enable = 1'b0;
  logic signed [4:0]       code = '0;
  logic [Width-1:0]        preset = 18'h10A5C; // 16.65 units
  logic [11:0]             div_count = '0;
  int                      line_advance = 1;
  logic [5:0]              coarse_q = 6'd32;

  logic [Width-1:0]        word;
  logic [Width-1:0]        integ;
  logic                    acquire;
  logic [5:0]              count;
  logic [31:0]             fine_d;
  logic [31:0]             fine_q;
  logic                    track;
  logic                    lock;
  logic                    loss;
  logic                    step_down;
  logic                    step_up;
  logic signed [Width:0]   shift;
  logic                    boost;
  logic                    boost_pos;
  logic                    boost_neg;
  logic                    settling;
  logic [3:0]              ones;
  logic signed [Width+2:0] base;
  logic signed [Width+2:0] p_term;

  assign ones = 4'((int'(code) + 7) / 2);

  lock_detect u_lock_detect (
    .clk_i      (clk),
    .rst_ni     (rst_n),
    .enable_i   (enable),
    .code_i     (code),
    .div_count_i(div_count),
    .track_o    (track),
    .lock_o     (lock),
    .loss_o     (loss),
    .boost_run_o(),
    .boost_pos_o(boost_pos),
    .boost_neg_o(boost_neg)
  );

  coarse_handover u_coarse_handover (
    .clk_i   (clk),
    .rst_ni  (rst_n),
    .enable_i(enable && track),
    .integ_i (integ),
    .coarse_i(coarse_q),
    .code_i  (code),
    .down_o  (step_down),
    .up_o    (step_up),
    .shift_o (shift),
    .boost_o (boost),
    .settling_o(settling)
  );

  loop_filter u_loop_filter (
    .clk_i      (clk),
    .rst_ni     (rst_n),
    .load_i     (~enable),
    .hold_i     (1'b0),
    .track_i    (track),
    .fast_i     (boost),
    .slew_i     (1'b1),
    .boost_pos_i(track && boost_pos),
    .boost_neg_i(track && boost_neg),
    .settle_i   (settling),
    .ones_i     (ones),
    .preset_i   (preset),
    .down_i     (step_down),
    .up_i       (step_up),
    .base_o     (base),
    .p_term_o   (p_term),
    .word_o     (word),
    .integ_o    (integ),
    .acquire_o  (acquire)
  );

  sigma_delta u_sigma_delta (
    .clk_i   (clk),
    .rst_ni  (rst_n),
    .enable_i(enable),
    .base_i  (base),
    .p_term_i(p_term),
    .count_o (count)
  );

  thermometer u_thermometer (
    .count_i(count),
    .fine_o (fine_d)
  );

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      fine_q    <= '0;
      coarse_q  <= 6'd32;
      div_count <= '0;
    end else begin
      fine_q    <= fine_d;
      div_count <= div_count + line_advance[11:0];
      if (step_down) coarse_q <= coarse_q - 1'b1;
      else if (step_up) coarse_q <= coarse_q + 1'b1;
    end
  end

  always #4 clk = ~clk;

  // STIMULUS
  // Inputs change on the falling edge. The word and count are read just
  // before the rising edge, the registers just after it.
  int          file;
  int          got;
  int          cycles = 0;
  int          line_enable;
  int          line_code;
  string       path;
  string       header;
  logic [Width-1:0] word_seen;
  logic [5:0]       count_seen;
  logic             acquire_seen;

  initial begin
    if (!$value$plusargs("stimulus=%s", path)) $fatal(1, "no +stimulus= file");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    got = $fgets(header, file);
    #10 rst_n = 1'b1;
    forever begin
      @(negedge clk);
      got = $fscanf(file, "%d %d %d\n", line_enable, line_code, line_advance);
      if (got != 3) begin
        $display("END %0d", cycles);
        $finish;
      end
      enable = line_enable[0];
      code   = line_code[4:0];
      #3;
      word_seen    = word;
      count_seen   = count;
      acquire_seen = acquire;
      @(posedge clk);
      #1;
      $display("CYCLE %0d %0d %0d %0d %0d %0d %0d %0d %0d", word_seen, count_seen, acquire_seen,
               integ, coarse_q, $countones(fine_q), track, lock, loss);
      if (fine_q != ((33'd1 << count_seen) - 33'd1)) $display("FAIL thermometer at cycle %0d", cycles);
      cycles++;
    end
  end

endmodule
