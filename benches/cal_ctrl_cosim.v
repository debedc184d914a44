`timescale 1ns / 1ps

module cal_ctrl_cosim (
  input  wire [6:0] in,
  output wire [9:0] out
);

  localparam [4:0] MID_CODE = 5'b10000;

  wire       cal;
  wire       boost;
  wire       eq;
  wire [4:0] trim;
  wire       cal_done;
  wire       data;
  wire       mid;
  wire       up;
  wire       down;
  wire [4:0] stepped;

  cal_ctrl control (
    .clk      (in[6]),
    .rst_n    (in[5]),
    .en       (in[4]),
    .cmpo     (in[3]),
    .cal      (cal),
    .boost    (boost),
    .eq       (eq),
    .trim     (trim),
    .cal_done (cal_done),
    .data     (data)
  );

  // held at the mid code, the trim outputs give the untrimmed threshold on the same draw
  assign mid = in[2];

  // one step either side of the found code once done, held at the ends of the range
  assign up = in[1];
  assign down = in[0];
  assign stepped = (up && trim != 5'd31) ? trim + 5'd1 : (down && trim != 5'd0) ? trim - 5'd1 : trim;

  assign out = {cal, boost, eq, mid ? MID_CODE : cal_done ? stepped : trim, cal_done, data};

endmodule
