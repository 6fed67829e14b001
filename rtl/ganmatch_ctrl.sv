// Serial trim and test-mode register of ganmatch, with break-before-make switch enables.

`timescale 1ns / 1ps

module ganmatch_ctrl (
  input  logic       sclk,
  input  logic       sdi,
  input  logic       load,
  input  logic       rstn,
  output logic       sdo,
  output logic [4:0] trim,
  output logic       path_en,   // replica to ATEST
  output logic       dump_n     // low: replica to VDDA
);

  localparam logic [4:0] TRIM_RESET = 5'b10000;
  localparam int DEAD_CYCLES = 2;

  logic [6:0] shift;
  logic [1:0] mode;
  logic [1:0] dead;
  logic       path_closed;
  logic       dump_closed;
  logic       want_path;

  // SHIFT AND UPDATE
  always_ff @(posedge sclk or negedge rstn) begin
    if (!rstn) begin
      shift <= '0;
      trim  <= TRIM_RESET;
      mode  <= 2'b00;
    end else if (load) begin
      {mode, trim} <= shift;
    end else begin
      shift <= {shift[5:0], sdi};
    end
  end

  assign sdo = shift[6];

  // MODE DECODE
  // Only 01 routes the replica to the pin; 00, 10 and 11 all dump it.
  assign want_path = (mode == 2'b01);

  // BREAK BEFORE MAKE
  always_ff @(posedge sclk or negedge rstn) begin
    if (!rstn) begin
      path_closed <= 1'b0;
      dump_closed <= 1'b1;
      dead        <= '0;
    end else if (path_closed != want_path || dump_closed == want_path) begin
      if (path_closed || dump_closed) begin
        path_closed <= 1'b0;
        dump_closed <= 1'b0;
        dead        <= 2'(DEAD_CYCLES - 1);
      end else if (dead != 0) begin
        dead <= dead - 2'd1;
      end else begin
        path_closed <= want_path;
        dump_closed <= !want_path;
      end
    end
  end

  assign path_en = path_closed;
  assign dump_n  = !dump_closed;

endmodule
