// Reset test of ganmatch_ctrl: no output bit may be x or z once RSTN is low, with every input unknown until then.

`timescale 1ns / 1ps

module ganmatch_ctrl_reset_tb;

  localparam realtime PERIOD = 100.0;
  localparam int SHOWN = 20;

  logic sclk = 1'bx;
  logic sdi = 1'bx;
  logic load = 1'bx;
  logic rstn = 1'bx;
  wire sdo;
  wire [4:0] trim;
  wire path_en;
  wire dump_n;

  ganmatch_ctrl dut (
    .sclk(sclk), .sdi(sdi), .load(load), .rstn(rstn),
    .sdo(sdo), .trim(trim), .path_en(path_en), .dump_n(dump_n)
  );

  int unknown_outputs = 0;
  int looks = 0;
  int checks = 0;

  // every output bit, each one check
  task automatic look(input string when);
    logic [7:0] bits;
    int found;
    bits = {sdo, path_en, dump_n, trim};
    found = 0;
    for (int k = 0; k < 8; k++) begin
      checks++;
      if (bits[k] !== 1'b0 && bits[k] !== 1'b1) found++;
    end
    looks++;
    if (found) begin
      unknown_outputs += found;
      if (unknown_outputs - found < SHOWN)
        $display("UNKNOWN at %0t ns, %s: sdo %b path_en %b dump_n %b trim %b", $realtime, when, sdo, path_en, dump_n, trim);
    end
  endtask

  // one SCLK period with driven SDI and LOAD, moved a quarter period after the fall;
  // the outputs are looked at after the rising edge and after the fall
  task automatic clock(input bit bit_in, input bit load_in, input string when);
    sclk = 1'b0;
    #(PERIOD / 4);
    sdi = bit_in;
    load = load_in;
    #(PERIOD / 4);
    sclk = 1'b1;
    #1;
    look(when);
    #(PERIOD / 2 - 1);
    sclk = 1'b0;
    #1;
    look(when);
  endtask

  // a frame: mode and trim MSB first, LOAD, four more cycles
  task automatic frame(input logic [6:0] word, input string when);
    for (int k = 6; k >= 0; k--) clock(word[k], 1'b0, when);
    clock(sdi, 1'b1, when);
    repeat (4) clock(sdi, 1'b0, when);
  endtask

  int before_reset;

  initial begin
    // POWER-ON: every input unknown; the outputs are only counted for the log
    #200;
    before_reset = 0;
    for (int k = 0; k < 8; k++) begin
      logic [7:0] bits;
      bits = {sdo, path_en, dump_n, trim};
      if (bits[k] !== 1'b0 && bits[k] !== 1'b1) before_reset++;
    end
    $display("power-on, before any reset: %0d of 8 output bits unknown (not counted)", before_reset);

    // RESET ASSERTED with every other input unknown
    rstn = 1'b0;
    #1;
    look("reset asserted, inputs unknown");
    #50;
    look("reset held, inputs unknown");
    // SCLK toggling under reset with SDI and LOAD still unknown
    repeat (4) begin
      sclk = 1'b0;
      #25;
      look("reset held, SCLK low, SDI and LOAD unknown");
      sclk = 1'b1;
      #25;
      look("reset held, SCLK high, SDI and LOAD unknown");
    end
    sclk = 1'bx;
    #25;
    look("reset held, SCLK unknown again");

    // RELEASED with every input still unknown; SCLK stays x, so no edge
    rstn = 1'b1;
    #1;
    look("released, inputs unknown");
    #200;
    look("released, inputs unknown, 200 ns on");
    // SCLK leaves x for 0: a falling edge, which the register does not take
    sclk = 1'b0;
    #50;
    look("released, SCLK low, SDI and LOAD unknown");

    // DRIVEN: idle cycles, then frames with every mode code
    repeat (3) clock(1'b0, 1'b0, "released, inputs driven, idle");
    frame(7'b0110101, "frame, mode 01");
    frame(7'b1001010, "frame, mode 10");
    frame(7'b1111111, "frame, mode 11");
    frame(7'b0000000, "frame, mode 00");
    frame(7'b0100000, "frame, mode 01 again");

    // RESET IN MID-RUN: the path closed, the inputs go unknown, then RSTN falls
    for (int k = 6; k >= 3; k--) clock(k[0], 1'b0, "mid-frame before the reset");
    sclk = 1'bx;
    sdi = 1'bx;
    load = 1'bx;
    #30;
    rstn = 1'b0;
    #1;
    look("mid-run reset asserted, inputs unknown");
    #100;
    look("mid-run reset held, inputs unknown");
    rstn = 1'b1;
    #1;
    look("mid-run reset released, inputs unknown");
    #100;
    look("mid-run reset released, inputs unknown, 100 ns on");

    // a second mid-run reset with the inputs driven, released during the dead time
    // of the frame before it, then clocked on
    sclk = 1'b0;
    #50;
    frame(7'b0101111, "frame, mode 01 after the mid-run reset");
    frame(7'b0001111, "frame, mode 00 after the mid-run reset");
    for (int k = 6; k >= 0; k--) clock(k[0], 1'b0, "shifting before the second reset");
    clock(sdi, 1'b1, "LOAD of mode 01 before the second reset");
    clock(1'b0, 1'b0, "in the dead time");
    rstn = 1'b0;
    #1;
    look("second mid-run reset asserted, inputs driven");
    repeat (2) clock(1'b1, 1'b1, "second mid-run reset held, clocked");
    rstn = 1'b1;
    #1;
    look("second mid-run reset released, inputs driven");
    frame(7'b0111010, "frame after the second reset");

    $display("reset_checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
