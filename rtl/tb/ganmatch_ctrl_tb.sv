// Self-checking testbench of ganmatch_ctrl against a behavioural reference of the register and its switches.

`timescale 1ns / 1ps

module ganmatch_ctrl_tb;

  localparam realtime PERIOD = 100.0;
  localparam realtime QUARTER = PERIOD / 4;
  localparam int DEAD = 2;             // SCLK cycles both switches stay open at a change
  localparam int AFTER_LOAD = 4;       // SCLK cycles the tester gives after LOAD
  localparam int RANDOM_FRAMES = 200;
  localparam int STRESS_CYCLES = 600;
  localparam int SHOWN = 25;           // failures printed in full
  localparam logic [4:0] TRIM_RESET = 5'b10000;

  logic sclk = 1'b0;
  logic sdi = 1'b0;
  logic load = 1'b0;
  logic rstn = 1'b1;
  wire sdo;
  wire [4:0] trim;
  wire path_en;
  wire dump_n;

  ganmatch_ctrl dut (
    .sclk(sclk), .sdi(sdi), .load(load), .rstn(rstn),
    .sdo(sdo), .trim(trim), .path_en(path_en), .dump_n(dump_n)
  );

  int failures = 0;
  int checks = 0;
  integer seed = 32'h0245_0013;   // fixed: every run draws the same words

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= SHOWN) $display("FAIL at %0t ns: %s", $realtime, what);
      else if (failures == SHOWN + 1) $display("(further failures counted, not shown)");
    end
  endtask

  // SCLK: low for the first half period, rising at its middle, as frames.py draws it
  initial forever begin
    #(PERIOD / 2) sclk = 1'b1;
    #(PERIOD / 2) sclk = 1'b0;
  end

  // REFERENCE MODEL

  bit history [0:65535];   // bits shifted in since the last reset, oldest first
  int shifted = 0;
  logic [4:0] m_trim = 'x;
  logic [1:0] m_mode = 'x;
  bit m_ready = 0;          // the model knows the state: a reset has been seen

  // the bit shifted in `ago` shifts before now (1 = the latest); 0 before any since reset
  function automatic bit shifted_ago(input int ago);
    return (shifted >= ago) ? history[shifted - ago] : 1'b0;
  endfunction

  // the word a LOAD takes: the last seven bits, the first of them the MSB
  function automatic logic [6:0] last_word();
    logic [6:0] word;
    for (int k = 0; k < 7; k++) word[k] = shifted_ago(k + 1);
    return word;
  endfunction

  // only 01 routes the replica to ATEST
  function automatic bit asks_path(input logic [1:0] mode);
    case (mode)
      2'b00: return 1'b0;
      2'b01: return 1'b1;
      2'b10: return 1'b0;
      2'b11: return 1'b0;
      default: return 1'bx;
    endcase
  endfunction

  // SAMPLED CHECKS
  // After each rising SCLK edge the model takes the same edge, then the outputs are
  // compared; at the falling edge they must be unchanged.

  bit prev_path = 0, prev_dump = 1;   // switch states at the last sample
  int open_cycles = 0;                // samples in a row with both switches open
  int since_change = AFTER_LOAD;      // edges since the decode last changed
  int closings_path = 0, closings_dump = 0, decode_changes = 0;
  int loads_of_mode [4] = '{0, 0, 0, 0};

  // A reset closes the dump at once with no dead time, and the shift register
  // clears, so SDO reads 0 until seven bits are shifted in.
  always @(negedge rstn) begin
    shifted = 0;
    m_trim = TRIM_RESET;
    m_mode = 2'b00;
    m_ready = 1;
    prev_path = 0;
    prev_dump = 1;
    open_cycles = 0;
    since_change = AFTER_LOAD;
  end

  always @(posedge sclk) begin
    bit was_path, path_c, dump_c;
    if (rstn === 1'b1 && m_ready) begin
      was_path = asks_path(m_mode);   // the decode before this edge
      if (load) begin
        {m_mode, m_trim} = last_word();
        loads_of_mode[m_mode]++;
      end else begin
        history[shifted] = sdi;
        shifted++;
      end
      if (asks_path(m_mode) != was_path) begin
        since_change = 0;
        decode_changes++;
      end else if (since_change < 1000) begin
        since_change++;
      end

      #1;
      check(trim === m_trim, $sformatf("trim %b, the model %b", trim, m_trim));
      check(sdo === shifted_ago(7), $sformatf("sdo %b, the bit shifted in seven shifts ago %b", sdo, shifted_ago(7)));
      check(path_en === 1'b0 || path_en === 1'b1, $sformatf("path_en %b is unknown", path_en));
      check(dump_n === 1'b0 || dump_n === 1'b1, $sformatf("dump_n %b is unknown", dump_n));
      path_c = (path_en === 1'b1);
      dump_c = (dump_n === 1'b0);
      check(!(path_c && dump_c), "path and dump switch closed together");
      if (path_c && !prev_path) begin
        closings_path++;
        check(open_cycles >= DEAD, $sformatf("path closed after %0d cycle(s) with both open, not %0d", open_cycles, DEAD));
        check(asks_path(m_mode) == 1'b1 || was_path == 1'b1, $sformatf("path closed though mode %b asks for the dump", m_mode));
      end
      if (dump_c && !prev_dump) begin
        closings_dump++;
        check(open_cycles >= DEAD, $sformatf("dump closed after %0d cycle(s) with both open, not %0d", open_cycles, DEAD));
        check(asks_path(m_mode) == 1'b0 || was_path == 1'b0, $sformatf("dump closed though mode %b asks for the path", m_mode));
      end
      if (since_change >= AFTER_LOAD) begin
        check(path_c == asks_path(m_mode) && dump_c == !asks_path(m_mode),
              $sformatf("mode %b, %0d cycles after its decode changed: path_en %b dump_n %b", m_mode, since_change, path_en, dump_n));
      end
      open_cycles = (!path_c && !dump_c) ? open_cycles + 1 : 0;
      prev_path = path_c;
      prev_dump = dump_c;
    end
  end

  always @(negedge sclk) begin
    #1;
    if (rstn === 1'b1 && m_ready) begin
      check(trim === m_trim, $sformatf("trim %b moved between rising edges, the model %b", trim, m_trim));
      check(sdo === shifted_ago(7), $sformatf("sdo %b moved between rising edges, expected %b", sdo, shifted_ago(7)));
      check((path_en === 1'b1) == prev_path && (dump_n === 1'b0) == prev_dump,
            $sformatf("switches moved between rising edges: path_en %b dump_n %b", path_en, dump_n));
    end
  end

  // CONTINUOUS BREAK-BEFORE-MAKE MONITOR
  // Judged a picosecond after any change of the enables, so that two assignments of
  // one time step are seen together: never both closed, and the dead time in time.

  realtime opened_at = 0;
  bit seen_path = 0, seen_dump = 0;
  int timed_closings = 0;

  always @(path_en or dump_n) begin
    bit p, d;
    #0.001;
    p = (path_en === 1'b1);
    d = (dump_n === 1'b0);
    if (rstn === 1'b1 && m_ready) begin
      check(!(p && d), "path and dump switch closed together (between samples)");
      if ((p && !seen_path) || (d && !seen_dump)) begin
        timed_closings++;
        if (seen_path || seen_dump)
          check(1'b0, "a switch closed as the other opened, with no time both open");
        else
          check($realtime - opened_at >= DEAD * PERIOD - 1.0,
                $sformatf("a switch closed %0.1f ns after both opened, not %0.1f", $realtime - opened_at, DEAD * PERIOD));
      end
    end
    if (!p && !d && (seen_path || seen_dump)) opened_at = $realtime;
    seen_path = p;
    seen_dump = d;
  end

  // TESTER

  // Readback apart from the model: after a LOAD, the next seven shifts give the
  // loaded word back on SDO, MSB first, whether they are the cycles after LOAD or
  // the next frame's. SDO is read just before each shifting edge.
  logic [6:0] readback_word;   // the word the register holds, to come out on SDO
  logic [6:0] readback_got;
  int readback_n = 7;          // 7: nothing being read back
  bit readback_on = 1;

  task automatic expect_readback(input logic [6:0] word);
    readback_word = word;
    readback_n = 0;
  endtask

  // one SCLK cycle: SDI and LOAD move a quarter period after SCLK falls
  task automatic cycle(input bit bit_in, input bit load_in);
    @(negedge sclk);
    #(QUARTER);
    sdi = bit_in;
    load = load_in;
    if (readback_on && !load_in && readback_n < 7) begin
      readback_got[6 - readback_n] = sdo;
      readback_n++;
      if (readback_n == 7)
        check(readback_got === readback_word, $sformatf("sdo read back %b, the register held %b", readback_got, readback_word));
    end
  endtask

  task automatic idle(input int count);
    repeat (count) cycle(sdi, 1'b0);
  endtask

  // a frame as frames.py sends it: seven bits MSB first, LOAD, then the extra
  // cycles. It also checks the frame's own outcome against the word, apart from the
  // model: trim takes it on the LOAD edge, the switches by the fourth cycle after.
  task automatic frame(input logic [6:0] word, input int extra = AFTER_LOAD);
    for (int k = 6; k >= 0; k--) cycle(word[k], 1'b0);
    cycle(sdi, 1'b1);
    expect_readback(word);
    @(posedge sclk);
    #2;
    check(trim === word[4:0], $sformatf("frame %b: trim %b right after the LOAD edge", word, trim));
    if (extra > 0) idle(extra);
    if (extra >= AFTER_LOAD) begin
      @(posedge sclk);   // the last extra cycle's edge; the next cycle still starts at the fall
      #2;
      check(path_en === asks_path(word[6:5]) && dump_n === asks_path(word[6:5]),
            $sformatf("frame %b: after %0d cycles path_en %b dump_n %b", word, extra, path_en, dump_n));
    end
  endtask

  // asynchronous reset, asserted `at` ns after SCLK falls, held for `cycles` rising
  // edges (clocked with random SDI and LOAD), released 35 ns after SCLK falls
  int resets = 0;

  task automatic reset(input realtime at, input int cycles);
    resets++;
    @(negedge sclk);
    #(at);
    rstn = 1'b0;
    #1;
    check(trim === TRIM_RESET && path_en === 1'b0 && dump_n === 1'b0 && sdo === 1'b0,
          $sformatf("in reset: trim %b path_en %b dump_n %b sdo %b", trim, path_en, dump_n, sdo));
    repeat (cycles) begin
      @(negedge sclk);
      #(QUARTER);
      sdi = $random(seed);
      load = $random(seed);
      @(posedge sclk);
      #1;
      check(trim === TRIM_RESET && path_en === 1'b0 && dump_n === 1'b0 && sdo === 1'b0,
            $sformatf("clocked in reset: trim %b path_en %b dump_n %b sdo %b", trim, path_en, dump_n, sdo));
    end
    @(negedge sclk);
    #(QUARTER);
    sdi = 1'b0;
    load = 1'b0;
    #10;
    rstn = 1'b1;
    #1;
    check(trim === TRIM_RESET && path_en === 1'b0 && dump_n === 1'b0 && sdo === 1'b0,
          $sformatf("reset released: trim %b path_en %b dump_n %b sdo %b", trim, path_en, dump_n, sdo));
    expect_readback(7'b0);   // the cleared shift register reads back as zeros
  endtask

  // RUN

  logic [6:0] word;
  int count;

  initial begin
    // power-on reset, as the tester gives it: RSTN idles high, then pulses low
    #10;
    rstn = 1'b0;
    #1;
    check(trim === TRIM_RESET && path_en === 1'b0 && dump_n === 1'b0 && sdo === 1'b0,
          $sformatf("power-on reset: trim %b path_en %b dump_n %b sdo %b", trim, path_en, dump_n, sdo));
    cycle(1'b0, 1'b0);
    #10;
    rstn = 1'b1;
    expect_readback(7'b0);
    // the reset state holds while clocked without LOAD: mode 00 keeps the dump closed
    idle(8);

    // EDGE WORDS
    frame(7'b0000000);
    frame(7'b1111111);
    frame(7'b1010101);
    frame(7'b0101010);
    frame(7'b0110000);
    frame(7'b0001111);
    // every mode code with the trim's edges
    for (int m = 0; m < 4; m++) begin
      frame({2'(m), 5'b00000});
      frame({2'(m), 5'b11111});
      frame({2'(m), 5'b10000});
      frame({2'(m), 5'b01111});
    end
    // every ordered pair of mode codes, so each change and each non-change of the decode
    for (int from = 0; from < 4; from++)
      for (int to = 0; to < 4; to++) begin
        frame({2'(from), 5'($random(seed))});
        frame({2'(to), 5'($random(seed))});
      end
    // the same mode loaded again with another trim leaves the switches alone
    frame(7'b0100001);
    frame(7'b0111110);
    frame(7'b0110101);

    // LOAD TIMING
    // LOAD held for three edges: each takes the same word, and nothing shifts
    frame(7'b1001100, 0);
    cycle(sdi, 1'b1);
    cycle(sdi, 1'b1);
    idle(AFTER_LOAD);
    check(trim === 5'b01100, $sformatf("LOAD held high: trim %b", trim));
    // LOAD after three bits only: the word is the last seven bits shifted in
    frame(7'b0110011, 0);
    cycle(1'b1, 1'b0);
    cycle(1'b0, 1'b0);
    cycle(1'b1, 1'b0);
    cycle(sdi, 1'b1);
    expect_readback(7'b0011101);
    idle(AFTER_LOAD);
    check(trim === 5'b11101, $sformatf("LOAD after three bits: trim %b, not 11101", trim));
    // frames back to back, no cycle after LOAD, changing mode each time
    frame(7'b0100111, 0);
    frame(7'b0011000, 0);
    frame(7'b0101010, 0);
    frame(7'b1100101, 0);
    idle(AFTER_LOAD);
    // a second LOAD that changes the mode back while the dead time runs: mode 01
    // from the dump, then a zero shifted in and mode 10 loaded on the next edge
    frame(7'b0101111, 0);
    cycle(1'b0, 1'b0);
    cycle(sdi, 1'b1);
    expect_readback(7'b1011110);
    idle(2 * AFTER_LOAD);
    check(trim === 5'b11110 && path_en === 1'b0 && dump_n === 1'b0,
          $sformatf("a second LOAD within the dead time: trim %b path_en %b dump_n %b", trim, path_en, dump_n));
    // the same on the edge where the dead time ends: LOAD again with no shift
    // (the same word), a zero shifted in, then mode 10 loaded
    frame(7'b0101111, 0);
    cycle(1'b0, 1'b1);
    cycle(1'b0, 1'b0);
    cycle(sdi, 1'b1);
    expect_readback(7'b1011110);
    idle(2 * AFTER_LOAD);
    check(trim === 5'b11110 && path_en === 1'b0 && dump_n === 1'b0,
          $sformatf("a LOAD as the dead time ends: trim %b path_en %b dump_n %b", trim, path_en, dump_n));

    // RANDOM WORDS
    for (int n = 0; n < RANDOM_FRAMES; n++) begin
      word = 7'($random(seed));
      frame(word);
    end

    // RESET IN MID-RUN
    // with the path closed
    frame(7'b0110110);
    reset(10.0, 0);
    idle(AFTER_LOAD + 2);
    frame(7'b0100010);
    // within the dead time, before any switch is closed again
    frame(7'b0000100);
    frame(7'b0111000, 1);
    reset(40.0, 2);
    idle(AFTER_LOAD);
    // in the middle of a frame, in the high half of SCLK, then LOAD at once:
    // the cleared shift register loads as zeros
    for (int k = 6; k >= 3; k--) cycle(k[0], 1'b0);
    reset(70.0, 1);
    cycle(sdi, 1'b1);
    idle(AFTER_LOAD);
    check(trim === 5'b00000, $sformatf("LOAD right after reset: trim %b, not the cleared 00000", trim));
    frame(7'b0101010);
    frame(7'b0010101);

    // STRESS: random SDI and LOAD every cycle, now and then a reset; SDO is
    // judged by the model alone here
    readback_on = 0;
    for (int n = 0; n < STRESS_CYCLES; n++) begin
      count = $unsigned($random(seed)) % 200;
      if (count == 0) reset(5.0 + ($unsigned($random(seed)) % 40), $unsigned($random(seed)) % 3);
      else cycle($random(seed), ($unsigned($random(seed)) % 6) == 0);
    end
    idle(2 * AFTER_LOAD);

    // COVERAGE: the checks above must have met what they judge
    for (int m = 0; m < 4; m++)
      check(loads_of_mode[m] >= 20, $sformatf("mode %b loaded only %0d times", 2'(m), loads_of_mode[m]));
    check(closings_path >= 20 && closings_dump >= 20,
          $sformatf("switch closings seen: path %0d, dump %0d", closings_path, closings_dump));
    check(timed_closings == closings_path + closings_dump,
          $sformatf("the monitor timed %0d closings, the samples saw %0d", timed_closings, closings_path + closings_dump));
    check(decode_changes >= 40, $sformatf("the decode changed only %0d times", decode_changes));
    check(resets >= 5, $sformatf("only %0d resets in mid-run", resets));

    $display("mode loads 00 %0d, 01 %0d, 10 %0d, 11 %0d; decode changes %0d; closings path %0d, dump %0d; resets in mid-run %0d",
             loads_of_mode[0], loads_of_mode[1], loads_of_mode[2], loads_of_mode[3],
             decode_changes, closings_path, closings_dump, resets);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
