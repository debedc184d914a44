module cal_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       cmpo,
  output logic       cal,
  output logic       boost,
  output logic       eq,
  output logic [4:0] trim,
  output logic       cal_done,
  output logic       data
);

  localparam int PRESET_CYCLES = 8;
  localparam int BOOST_CYCLES = 8;
  localparam int SETTLE_CYCLES = 28;
  localparam int STEP_CYCLES = 6;

  localparam logic [4:0] MID_CODE = 5'b10000;

  // calibrating, boosting, searching, count, step, offset, eq, cal_done
  // Every register resets to zero. Set-type flip-flops for the mid code lost
  // their state in a whole-circuit transistor run, so the code is held as its
  // offset from MID_CODE and the trial bit as a step count.
  localparam logic [17:0] IDLE = '0;

  logic       gclk;
  logic       async_reset_n;
  logic [1:0] release_sync;
  logic       reset_n;
  logic       calibrating;
  logic       boosting;
  logic       searching;
  logic [4:0] count;
  logic [2:0] step;
  logic [4:0] trial;
  logic [4:0] offset;
  logic [4:0] next_trim;
  logic [1:0] cmpo_sync;

  // clock gate
  sky130_fd_sc_hd__dlclkp_1 clock_gate (
    .CLK  (clk),
    .GATE (!cal_done),
    .GCLK (gclk)
  );

  // reset synchroniser
  assign async_reset_n = rst_n & en;

  always_ff @(posedge gclk or negedge async_reset_n)
    if (!async_reset_n)
      release_sync <= 2'b00;
    else
      release_sync <= {release_sync[0], 1'b1};

  assign reset_n = release_sync[1];

  // comparator synchroniser
  // the released reset acts synchronously here, because an asynchronous release right
  // after the gated clock edge left too little removal margin on the kit flip-flops
  always_ff @(posedge gclk or negedge async_reset_n)
    if (!async_reset_n)
      cmpo_sync <= 2'b00;
    else if (!reset_n)
      cmpo_sync <= 2'b00;
    else
      cmpo_sync <= {cmpo_sync[0], cmpo};

  // trial bit and trim code
  assign trial = MID_CODE >> step;
  assign trim = offset ^ MID_CODE;
  assign next_trim = (trim & ~trial) | (cmpo_sync[1] ? trial : 5'b0) | (trial >> 1);

  // preset, boosted settling, running settling and search
  // The integrator states are held at rest for the first PRESET_CYCLES, with
  // cal low, so that the boost starts from a settled bias instead of from
  // discharged capacitors. The boost ends SETTLE_CYCLES - PRESET_CYCLES -
  // BOOST_CYCLES before the search, so that every decision is made on the
  // running filter, whose own output differs from the boosted one. The
  // decision at the end of cycle 5 uses cmpo as sampled at the end of cycle 3,
  // so the comparator has cycles 1 to 3 after eq to resolve.
  always_ff @(posedge gclk or negedge async_reset_n)
    if (!async_reset_n)
      {calibrating, boosting, searching, count, step, offset, eq, cal_done} <= IDLE;
    else if (!reset_n)
      {calibrating, boosting, searching, count, step, offset, eq, cal_done} <= IDLE;
    else if (!searching) begin
      count <= count + 1'b1;
      if (count == PRESET_CYCLES - 1) begin
        calibrating <= 1'b1;
        boosting    <= 1'b1;
      end
      if (count == PRESET_CYCLES + BOOST_CYCLES - 1)
        boosting <= 1'b0;
      if (count == SETTLE_CYCLES - 1) begin
        searching <= 1'b1;
        count     <= '0;
        eq        <= 1'b1;
      end
    end else if (!cal_done) begin
      count <= count + 1'b1;
      eq    <= 1'b0;
      if (count == STEP_CYCLES - 1) begin
        count  <= '0;
        step   <= step + 1'b1;
        offset <= next_trim ^ MID_CODE;
        if (trial[0])
          cal_done <= 1'b1;
        else
          eq <= 1'b1;
      end
    end

  assign cal = calibrating & !cal_done;
  assign boost = boosting;
  assign data = cmpo & cal_done;

endmodule
