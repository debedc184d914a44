`timescale 1ns / 1ps

module cal_ctrl_cosim (
  input  wire [4:0] in,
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

  cal_ctrl control (
    .clk      (in[4]),
    .rst_n    (in[3]),
    .en       (in[2]),
    .cmpo     (in[1]),
    .cal      (cal),
    .boost    (boost),
    .eq       (eq),
    .trim     (trim),
    .cal_done (cal_done),
    .data     (data)
  );

  // held at the mid code, the trim outputs give the untrimmed threshold with the search's own timing
  assign mid = in[0];
  assign out = {cal, boost, eq, mid ? MID_CODE : trim, cal_done, data};

endmodule
