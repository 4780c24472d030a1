// Self-checking Icarus bench of arnica_ctrl (iverilog -g2012), with a behavioural stand-in for
// comp_core and the two capacitor arrays:
//   top-plate difference  vd = vs + VREF/512 x (dCu_P - dCu_N)    (0 while shrt = 1)
//     vs: input difference held when smp falls; dCu: unit capacitors now at VREF minus those at
//     VREF in the sample state; bit k has halves of 2^k/2 Cu, 512 Cu a side.
//   decision at each rising clk edge, held 1 ns later through the low half:
//     dec = (vd + vos + gain x (trim - 32) + noise > 0)    (a higher trim makes dec = 1 likelier)
// or, in pattern mode, scripted calibration decisions (8 a trim bit) to test the majority rule.
// Known answers: calibration ends at the largest code c with vos + gain x (c - 32) < 0; a
// conversion of vin (differential) gives clamp(512 + floor((vin + vos + gain x (trim - 32)) /
// LSB), 0, 1023) with LSB = 2 VREF / 1024.
// Every falling edge is checked against the documented timeline (calibration, conversion
// phases, dvalid, plates, trim trials) and for unknown outputs.
// Prints "name = number" lines (checks, failures, reset_x, ready_cycles) and TB_DONE at the end.

`timescale 1ns/1ps

module tb_arnica_ctrl;
  localparam real TCLK = 31.25;
  localparam real VREF = 1.0;
  localparam real LSB  = 2.0 * VREF / 1024.0;
  localparam int  READY_EDGES = 55;   // falling edges from rst_n rising to ready (documented)

  logic       clk = 1'b0, rst_n = 1'b1, dec = 1'b0, trim_ovr = 1'b0;
  logic [5:0] trim_in = 6'd0;
  wire        smp, cals, shrt, dvalid, ready;
  wire  [8:0] bpa_p, bpb_p, bpa_n, bpb_n;
  wire  [5:0] trim, trim_out;
  wire  [9:0] dout;

  arnica_ctrl dut (
    .clk(clk), .rst_n(rst_n), .dec(dec), .trim_ovr(trim_ovr), .trim_in(trim_in),
    .smp(smp), .cals(cals), .shrt(shrt), .bpa_p(bpa_p), .bpb_p(bpb_p), .bpa_n(bpa_n),
    .bpb_n(bpb_n), .trim(trim), .dout(dout), .dvalid(dvalid), .ready(ready),
    .trim_out(trim_out)
  );

  // ---------------- bookkeeping ----------------
  int checks = 0, failures = 0, reset_x = 0;
  int ready_cycles = -1;      // falling edges from rst_n rising to ready, as measured
  int ready_cycles_cal = -1;  // the same for the first calibration
  bit xcheck_on = 1'b0;

  task automatic check(input bit cond, input string msg);
    checks++;
    if (!cond) begin
      failures++;
      if (failures <= 40) $display("FAIL t=%0.3f ns: %s", $realtime, msg);
    end
  endtask

  function automatic bit outputs_known();
    return (^{smp, cals, shrt, bpa_p, bpb_p, bpa_n, bpb_n, trim, dout, dvalid, ready,
              trim_out}) !== 1'bx;
  endfunction

  function automatic bit in_reset_state();
    return smp == 1'b0 && cals == 1'b0 && shrt == 1'b0 && bpa_p == 9'h0FF && bpa_n == 9'h0FF &&
           bpb_p == 9'h000 && bpb_n == 9'h000 && trim == 6'd0 && dout == 10'd0 &&
           dvalid == 1'b0 && ready == 1'b0 && trim_out == 6'd0;
  endfunction

  // ---------------- clock ----------------
  bit clk_en = 1'b0;
  always begin
    #(TCLK / 2.0);
    if (clk_en) clk = ~clk;
  end

  // ---------------- comparator and capacitor arrays ----------------
  real vin = 0.0;          // differential input, V
  real vs = 0.0;           // held input difference
  real vos = 0.0;          // comparator offset, V
  real gain = 0.0;         // trim gain, V per code
  int  noise_uv = 0;       // comparator noise sigma, uV (0: noiseless)
  int  seed = 12345;
  bit  pat_mode = 1'b0;    // scripted calibration decisions
  logic [7:0] pat [0:5];   // pat[0] for trim bit 5 ... pat[5] for bit 0; bit 7 = first decision
  int  pat_i = 0;          // calibration decisions scripted so far

  function automatic real dcu(input logic [8:0] a, input logic [8:0] b);
    real s;
    s = 0.0;
    for (int k = 0; k < 9; k++) begin
      real w;
      w = (2.0 ** k) / 2.0;
      s += ((a[k] ? 1.0 : 0.0) - ((k == 8) ? 0.0 : 1.0)) * w + (b[k] ? 1.0 : 0.0) * w;
    end
    return s;
  endfunction

  function automatic real vtop();
    if (shrt) return 0.0;
    return (smp ? vin : vs) + VREF / 512.0 * (dcu(bpa_p, bpb_p) - dcu(bpa_n, bpb_n));
  endfunction

  always @(negedge smp) vs = vin;

  always @(posedge clk) begin
    bit d;
    if (pat_mode && shrt && bpa_p[8] && !ready) begin
      // Scripted calibration decision pat_i: trim bit 5 - pat_i/8, position pat_i%8.
      int b, p;
      b = pat_i / 8;
      p = pat_i % 8;
      if (b < 6) begin
        logic [5:0] m;
        m = 6'b10_0000 >> b;
        // The bit under trial is 1 and every lower bit 0 while its 8 decisions are made.
        check((trim & m) != 0 && (trim & (m - 6'd1)) == 0,
              $sformatf("trim %b during decision %0d of trim bit %0d", trim, p, 5 - b));
        d = pat[b][7 - p];
      end else begin
        check(1'b0, "more than 48 calibration decisions");
        d = 1'b0;
      end
      pat_i++;
    end else begin
      real x;
      x = vtop() + vos + gain * ($itor(trim) - 32.0);
      if (noise_uv > 0) x += 1.0e-6 * $itor($dist_normal(seed, 0, noise_uv));
      d = (x > 0.0);
    end
    dec <= #1 d;
  end

  // ---------------- expected codes ----------------
  int exp_q [0:255];
  int q_head = 0, q_tail = 0;
  bit check_codes = 1'b1;
  int n_done = 0;          // conversions checked since the last reset
  int got_code [0:255];    // codes as converted, in order

  function automatic int expected_code(input real v, input logic [5:0] t);
    real x;
    int c;
    x = v + vos + gain * ($itor(t) - 32.0);
    c = 512 + $rtoi($floor(x / LSB));
    if (c < 0) c = 0;
    if (c > 1023) c = 1023;
    return c;
  endfunction

  always @(negedge smp) begin
    if (rst_n && ready) begin
      exp_q[q_tail % 256] = expected_code(vin, trim);
      q_tail++;
    end
  end

  // Inputs for the conversions: vlist[0 .. nv-1], one per conversion, then 0 V.
  real vlist [0:127];
  int  nv = 0, vidx = 0;

  // ---------------- timeline monitor (every falling edge) ----------------
  int  rel_edges = 0;      // falling edges since rst_n rose
  bit  ovr_mode = 1'b0;    // trim_ovr as seen at the start
  logic [9:0] dout_prev = 10'd0;

  task automatic check_conv_phase(input int ph, input bit first);
    check(cals == 1'b0 && shrt == 1'b0 && ready == 1'b1, $sformatf("phase %0d: cals/shrt/ready", ph));
    check(smp == (ph < 5), $sformatf("phase %0d: smp = %b", ph, smp));
    check(dvalid == (ph == 0 && !first), $sformatf("phase %0d: dvalid = %b", ph, dvalid));
    if (ph != 0 || first) check(dout == dout_prev, $sformatf("phase %0d: dout changed", ph));
    if (ph <= 5) begin
      check(bpa_p == 9'h0FF && bpa_n == 9'h0FF && bpb_p == 0 && bpb_n == 0,
            $sformatf("phase %0d: plates not in the sample state", ph));
    end else begin
      // Bits 8 .. 15-ph switched (ph >= 7), lower bits unswitched (A at VREF, B at 0; bit 8
      // lifted from phase 6).
      for (int k = 0; k < 9; k++) begin
        bit sw_p, sw_n, idle;
        sw_p = bpa_p[k] == 0 && bpb_n[k] == 1 && bpa_n[k] == 1 && bpb_p[k] == 0;
        sw_n = bpa_n[k] == 0 && bpb_p[k] == 1 && bpa_p[k] == 1 && bpb_n[k] == 0;
        idle = bpa_p[k] == 1 && bpa_n[k] == 1 && bpb_p[k] == 0 && bpb_n[k] == 0;
        if (ph >= 7 && k >= 15 - ph) check(sw_p || sw_n, $sformatf("phase %0d: bit %0d not switched", ph, k));
        else check(idle, $sformatf("phase %0d: bit %0d not idle", ph, k));
        if (ph >= 7 && k == 15 - ph)
          check(dec ? sw_p : sw_n, $sformatf("phase %0d: bit %0d switched the wrong side", ph, k));
      end
    end
    if (ph == 0 && !first) check(dout[0] == dec, "D0 is not the last decision");
  endtask

  always @(negedge clk) begin
    #1;
    if (xcheck_on && !outputs_known()) begin
      reset_x++;
      if (reset_x <= 10) $display("UNKNOWN OUTPUT t=%0.3f ns", $realtime);
    end
    if (!rst_n) begin
      rel_edges = 0;
      check(in_reset_state(), "outputs not in the reset state while rst_n is low");
    end else begin
      rel_edges++;
      if (ready && ready_cycles < 0) ready_cycles = rel_edges;
      if (rel_edges <= 2) begin
        check(in_reset_state(), $sformatf("edge %0d after release: not in the reset state", rel_edges));
        if (rel_edges == 1) ovr_mode = trim_ovr;
      end else if (ovr_mode) begin
        int ph;
        ph = (rel_edges - 3) % 16;
        check(trim == trim_in && trim_out == trim_in, "trim_ovr: trim/trim_out do not follow trim_in");
        check_conv_phase(ph, rel_edges == 3);
      end else if (rel_edges - 3 < READY_EDGES - 3) begin
        // Calibration, edge c(ce).
        int ce;
        ce = rel_edges - 3;
        check(ready == 0 && smp == 0 && dvalid == 0 && trim_out == 0,
              $sformatf("c%0d: ready/smp/dvalid/trim_out", ce));
        check(cals == (ce <= 2), $sformatf("c%0d: cals = %b", ce, cals));
        check(shrt == 1'b1, $sformatf("c%0d: shrt = %b", ce, shrt));
        check(bpa_p[7:0] == 8'hFF && bpa_n[7:0] == 8'hFF && bpb_p == 0 && bpb_n == 0,
              $sformatf("c%0d: plates", ce));
        check(bpa_p[8] == (ce >= 4) && bpa_n[8] == (ce >= 4), $sformatf("c%0d: lift", ce));
        if (ce < 4) check(trim == 0, $sformatf("c%0d: trim %b before the first trial", ce, trim));
        else begin
          logic [5:0] m;
          m = 6'b10_0000 >> ((ce - 4) / 8);
          check((trim & m) != 0 && (trim & (m - 6'd1)) == 0,
                $sformatf("c%0d: trim %b, trial bit %0d", ce, trim, 5 - (ce - 4) / 8));
        end
      end else begin
        int ph;
        ph = (rel_edges - READY_EDGES) % 16;
        check(trim == trim_out, "trim differs from trim_out after calibration");
        check_conv_phase(ph, rel_edges == READY_EDGES);
      end
      // Codes and the next input, at the start of every conversion.
      if (ready && smp && ((ovr_mode && (rel_edges - 3) % 16 == 0) ||
                           (!ovr_mode && rel_edges >= READY_EDGES &&
                            (rel_edges - READY_EDGES) % 16 == 0))) begin
        if (dvalid) begin
          if (q_head < q_tail) begin
            if (check_codes)
              check(dout == exp_q[q_head % 256],
                    $sformatf("code %0d, expected %0d (vin of that conversion)", dout, exp_q[q_head % 256]));
            got_code[n_done % 256] = dout;
            q_head++;
            n_done++;
          end else check(1'b0, "dvalid without a sampled conversion");
        end
        vin = (vidx < nv) ? vlist[vidx] : 0.0;
        vidx++;
      end
    end
    dout_prev = dout;
  end

  // ---------------- scenario helpers ----------------
  task automatic do_reset(input bit ovr, input logic [5:0] tin);
    @(posedge clk);
    #3;
    rst_n = 1'b0;
    #1;
    // Asynchronous assertion: the reset state holds without any clock edge.
    check(outputs_known() && in_reset_state(), "reset state not reached asynchronously");
    trim_ovr = ovr;
    trim_in = tin;
    q_head = 0;
    q_tail = 0;
    n_done = 0;
    vidx = 0;
    pat_i = 0;
    ready_cycles = -1;
    repeat (3) @(negedge clk);
    @(posedge clk);
    #2;
    rst_n = 1'b1;
  endtask

  task automatic wait_ready(input string name);
    int n;
    n = 0;
    while (!ready && n < 80) begin
      @(negedge clk);
      n++;
    end
    #2;
    check(ready === 1'b1, {name, ": ready never rose"});
    check(ready_cycles > 0 && ready_cycles <= 64, $sformatf("%s: ready after %0d edges (limit 64)", name, ready_cycles));
    $display("%s: ready after %0d falling edges, trim_out = %0d", name, ready_cycles, trim_out);
  endtask

  task automatic convert(input int n);
    // Runs until n conversions started after this call are checked.
    int target;
    target = n_done + n;
    while (n_done < target) @(negedge clk);
    #2;
  endtask

  task automatic expect_trim(input string name, input int c, input real ideal);
    real e;
    e = $itor(trim_out) - ideal;
    if (e < 0) e = -e;
    check(trim_out == c, $sformatf("%s: trim_out %0d, expected %0d", name, trim_out, c));
    check(e <= 1.0, $sformatf("%s: trim_out %0d more than 1 code from %f", name, trim_out, ideal));
  endtask

  // ---------------- scenarios ----------------
  initial begin
    real ideal;
    int  c0;

    // Reset test: outputs unknown at power-up, known as soon as rst_n falls (no clock yet).
    #5;
    check(!outputs_known(), "outputs known before any reset (bench cannot see X)");
    rst_n = 1'b0;
    #1;
    check(outputs_known(), "outputs unknown after the asynchronous reset");
    if (!outputs_known()) reset_x++;
    check(in_reset_state(), "reset state after the asynchronous reset");
    xcheck_on = 1'b1;
    #20;
    clk_en = 1'b1;
    repeat (3) @(negedge clk);
    @(posedge clk);
    #2;

    // 1. Calibration and conversions, comparator offset -5.3 mV, trim gain 1.0 mV/code:
    //    vos + gain (c - 32) < 0 up to c = 37 (ideal 37.3); residual -0.3 mV.
    vos = -5.3e-3; gain = 1.0e-3; noise_uv = 0; pat_mode = 0;
    vlist[0] = 0.0;      // -0.3 mV -> 511
    vlist[1] = 0.6e-3;   // +0.3 mV -> 512
    vlist[2] = 0.9;      // 512 + floor(0.8997 / LSB) = 972
    vlist[3] = -0.9;     // 512 + floor(-0.9003 / LSB) = 51
    vlist[4] = 1.1;      // 1023
    vlist[5] = -1.1;     // 0
    vlist[6] = -1.5e-3;  // -1.8 mV -> 511
    vlist[7] = -2.5e-3;  // -2.8 mV -> 510
    for (int i = 8; i < 40; i++) vlist[i] = 1.05 * $itor($random(seed) % 10000) / 10000.0;
    nv = 40;
    rst_n = 1'b1;        // release mid-high, after 3 edges of reset with the clock running
    wait_ready("cal -5.3 mV");
    ready_cycles_cal = ready_cycles;
    check(ready_cycles == READY_EDGES, $sformatf("ready after %0d edges, documented %0d", ready_cycles, READY_EDGES));
    expect_trim("cal -5.3 mV", 37, 37.3);
    convert(40);
    check(got_code[0] == 511, $sformatf("0 V gave %0d, expected 511", got_code[0]));
    check(got_code[1] == 512, $sformatf("+0.6 mV gave %0d, expected 512", got_code[1]));
    check(got_code[2] == 972, $sformatf("+0.9 V gave %0d, expected 972", got_code[2]));
    check(got_code[3] == 51,  $sformatf("-0.9 V gave %0d, expected 51", got_code[3]));
    check(got_code[4] == 1023 && got_code[5] == 0, "clipping at +-1.1 V");
    check(got_code[6] == 511 && got_code[7] == 510, "codes just below 0 V");
    $display("codes: 0 V %0d, +0.6 mV %0d, +0.9 V %0d, -0.9 V %0d", got_code[0], got_code[1],
             got_code[2], got_code[3]);

    // 2. Majority and tie rule, scripted decisions; conversions with a 0.3 mV offset, no trim gain.
    vos = 0.3e-3; gain = 0.0; nv = 2; vlist[0] = 0.0; vlist[1] = -0.9;
    pat_mode = 1;
    pat[0] = 8'b1011_0101;  // 5 ones -> bit 5 cleared
    pat[1] = 8'b0110_1001;  // 4-4 tie -> bit 4 kept
    pat[2] = 8'b1001_0010;  // 3 ones -> kept
    pat[3] = 8'b1111_1111;  // 8 ones -> cleared
    pat[4] = 8'b0000_0000;  // 0 ones -> kept
    pat[5] = 8'b0111_0111;  // 6 ones -> cleared
    do_reset(1'b0, 6'd0);
    wait_ready("pattern 1");
    check(trim_out == 6'b011010, $sformatf("pattern 1: trim_out %b, expected 011010", trim_out));
    convert(2);
    check(got_code[0] == 512, $sformatf("0 V with +0.3 mV gave %0d, expected 512", got_code[0]));
    check(got_code[1] == 51, $sformatf("-0.9 V with +0.3 mV gave %0d, expected 51", got_code[1]));
    check(pat_i == 48, $sformatf("pattern 1: %0d calibration decisions, expected 48", pat_i));

    pat[0] = 8'b1111_0000;  // tie, ones first -> kept
    pat[1] = 8'b0001_1111;  // 5 ones, ones last -> cleared
    pat[2] = 8'b1111_1000;  // 5 ones, ones first -> cleared
    pat[3] = 8'b0000_1111;  // tie, ones last -> kept
    pat[4] = 8'b1010_1010;  // tie -> kept
    pat[5] = 8'b0101_0101;  // tie -> kept
    do_reset(1'b0, 6'd0);
    wait_ready("pattern 2");
    check(trim_out == 6'b100111, $sformatf("pattern 2: trim_out %b, expected 100111", trim_out));
    convert(1);

    pat[0] = 8'b1100_0011; pat[1] = 8'b1110_0001; pat[2] = 8'b0011_1100;  // 4-4 ties,
    pat[3] = 8'b1001_1001; pat[4] = 8'b0110_0110; pat[5] = 8'b0001_1110;  // every bit kept
    do_reset(1'b0, 6'd0);
    wait_ready("pattern ties");
    check(trim_out == 6'd63, $sformatf("pattern ties: trim_out %0d, expected 63", trim_out));
    convert(1);

    pat[0] = 8'b1110_1001; pat[2] = 8'b0011_1011; pat[4] = 8'b0101_1110;  // 5 ones: bits 5, 3, 1
    pat[1] = 8'b0111_0100; pat[3] = 8'b1001_1100; pat[5] = 8'b1000_1011;  // 4 ones: bits 4, 2, 0
    do_reset(1'b0, 6'd0);
    wait_ready("pattern 5-4");
    check(trim_out == 6'b010101, $sformatf("pattern 5-4: trim_out %b, expected 010101", trim_out));
    convert(1);
    pat_mode = 0;

    // 3. trim_ovr: no calibration, trim = trim_in; offset -5.3 mV at code 20: -17.3 mV.
    vos = -5.3e-3; gain = 1.0e-3; nv = 6;
    vlist[0] = 0.0;      // 512 + floor(-17.3 mV / LSB) = 503
    vlist[1] = 0.9; vlist[2] = -0.9; vlist[3] = 17.0e-3; vlist[4] = 17.6e-3; vlist[5] = 0.5;
    do_reset(1'b1, 6'd20);
    wait_ready("trim_ovr");
    check(ready_cycles == 3, $sformatf("trim_ovr: ready after %0d edges, expected 3", ready_cycles));
    check(trim == 6'd20 && trim_out == 6'd20, "trim_ovr: trim is not trim_in");
    convert(6);
    check(got_code[0] == 503, $sformatf("trim_ovr 0 V gave %0d, expected 503", got_code[0]));
    check(got_code[3] == 511 && got_code[4] == 512, "trim_ovr: codes around the offset");
    // Live trim_in while converting with trim_ovr = 1, changed in phase 0 (before the sample).
    @(posedge clk);
    trim_in = 6'd45;     // residual -5.3 + 13 = +7.7 mV
    @(negedge clk);
    #1;
    check(trim == 6'd45 && trim_out == 6'd45, "trim_ovr: trim does not follow trim_in");
    nv = 0;
    convert(3);          // conversions of 0 V (after the one under way): 512 + floor(7.7/1.953) = 515
    check(got_code[n_done - 1] == 515, $sformatf("trim_ovr at 45: 0 V gave %0d, expected 515", got_code[n_done - 1]));
    trim_ovr = 1'b0;

    // 4. Reset in the middle of a conversion, then calibration at +7.9 mV, 1.3 mV/code:
    //    7.9 + 1.3 (c - 32) < 0 up to c = 25 (ideal 25.92).
    vos = 7.9e-3; gain = 1.3e-3; nv = 3; vlist[0] = 0.0; vlist[1] = 0.9; vlist[2] = -0.9;
    repeat (7) @(negedge clk);
    do_reset(1'b0, 6'd33);
    ideal = 32.0 - 7.9 / 1.3;
    wait_ready("cal +7.9 mV");
    expect_trim("cal +7.9 mV", 25, ideal);
    convert(3);
    // residual 7.9 - 9.1 = -1.2 mV: 0 V -> 511
    check(got_code[0] == 511, $sformatf("0 V after cal +7.9 mV gave %0d, expected 511", got_code[0]));

    // 5. Noisy comparator (0.3 mV rms): within one code of the ideal 29.18.
    vos = 3.1e-3; gain = 1.1e-3; noise_uv = 300; nv = 0; check_codes = 0;
    do_reset(1'b0, 6'd0);
    ideal = 32.0 - 3.1 / 1.1;
    wait_ready("cal noisy");
    expect_trim("cal noisy", (trim_out == 30) ? 30 : 29, ideal);
    convert(1);
    noise_uv = 0; check_codes = 1;

    // 6. Offsets beyond the trim range: the search saturates at 0 and 63.
    vos = 40.0e-3; gain = 1.0e-3;
    do_reset(1'b0, 6'd0);
    wait_ready("cal +40 mV");
    check(trim_out == 6'd0, $sformatf("cal +40 mV: trim_out %0d, expected 0", trim_out));
    convert(1);
    vos = -40.0e-3;
    do_reset(1'b0, 6'd0);
    wait_ready("cal -40 mV");
    check(trim_out == 6'd63, $sformatf("cal -40 mV: trim_out %0d, expected 63", trim_out));
    convert(1);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("reset_x = %0d", reset_x);
    $display("ready_cycles = %0d", ready_cycles_cal);
    $display("TB_DONE");
    $finish;
  end

  initial begin
    #2ms;
    $display("TIMEOUT");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
