// Column sequencer with the successive-approximation offset search.

module reeva_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       col_rst,
    input  logic       read_req,
    input  logic       dec,
    output logic       s1,
    output logic       s2,
    output logic       s3,
    output logic       lclk,
    output logic       cmsel,
    output logic [5:0] u,
    output logic       half,
    output logic       cal_done
);

  localparam logic [5:0] MIDSCALE = 6'd32;
  localparam logic [3:0] LAST_SLOT = 4'd8;

  typedef enum logic [1:0] {SAMPLE, INTEGRATE, AMPLIFY, READ} mode_t;

  // RESET RELEASE
  // The two synchroniser clocks are also the settling clocks before the first trial.
  logic [1:0] release_sync;
  logic       run;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) release_sync <= 2'b00;
    else        release_sync <= {release_sync[0], 1'b1};

  assign run = release_sync[1];

  // SEARCH STATE
  logic       search;                 // decisions in progress
  logic       last;                   // clock after the final decision
  logic [3:0] slot;                   // 0 short, 1 to 8 integrate
  logic [2:0] position;               // bit under trial
  logic       strobe;

  logic       search_next, last_next, done_next;
  logic [3:0] slot_next;
  logic [2:0] position_next;
  logic [5:0] u_next;

  always_comb begin
    search_next   = search;
    last_next     = 1'b0;
    done_next     = cal_done;
    slot_next     = slot;
    position_next = position;
    u_next        = u;

    if (search) begin
      if (slot == LAST_SLOT) begin
        u_next[position] = dec;
        slot_next = 4'd0;
        if (position == 3'd0) begin
          search_next = 1'b0;
          last_next   = 1'b1;
        end else begin
          position_next = position - 3'd1;
          u_next[position - 3'd1] = 1'b1;
        end
      end else begin
        slot_next = slot + 4'd1;
      end
    end else if (last) begin
      done_next = 1'b1;
    end else if (!cal_done) begin
      search_next   = 1'b1;
      slot_next     = 4'd0;
      position_next = 3'd5;
      u_next        = MIDSCALE;
    end
  end

  always_ff @(posedge clk or negedge run)
    if (!run) begin
      search   <= 1'b0;
      last     <= 1'b0;
      cal_done <= 1'b0;
      half     <= 1'b0;
      slot     <= 4'd0;
      position <= 3'd5;
      u        <= MIDSCALE;
      strobe   <= 1'b0;
    end else begin
      search   <= search_next;
      last     <= last_next;
      cal_done <= done_next;
      half     <= !done_next;
      slot     <= slot_next;
      position <= position_next;
      u        <= u_next;
      strobe   <= search_next && slot_next == LAST_SLOT;
    end

  // SWITCH MODE
  mode_t mode_next;

  always_comb
    if (!run) begin
      if (read_req) mode_next = READ;
      else          mode_next = SAMPLE;
    end else if (!done_next) begin
      if (search_next && slot_next != 4'd0) mode_next = INTEGRATE;
      else                                  mode_next = SAMPLE;
    end else if (read_req) begin
      mode_next = READ;
    end else if (col_rst) begin
      mode_next = SAMPLE;
    end else begin
      mode_next = AMPLIFY;
    end

  // RESET ENTRY
  // The switch flops must follow read_req while rst_n is low, so rst_n cannot hold
  // them. The falling edge of rst_n sets open_all instead, which opens every switch
  // at once and is cleared by the first rising clock edge. The switches of the reset
  // or read mode then close one clock later, as in normal operation. open_seen is
  // held low while rst_n is high, so it is known at every falling edge of rst_n, and
  // open_all acts only while rst_n is low, so a state left from power-up cannot hold
  // the switches open once rst_n is high.
  logic open_all;                     // set by the falling edge of rst_n
  logic open_seen;                    // rising edge met with open_all set
  logic force_open;                   // every switch forced open

  always_ff @(negedge rst_n or posedge open_seen)
    if (open_seen) open_all <= 1'b0;
    else           open_all <= 1'b1;

  always_ff @(posedge clk or posedge rst_n)
    if (rst_n) open_seen <= 1'b0;
    else       open_seen <= open_all;

  assign force_open = open_all && !rst_n;

  // SWITCHES
  logic want_s1, want_s2, want_s3;
  logic held_s1, held_s2, held_s3;

  always_ff @(posedge clk or posedge force_open)
    if (force_open) begin
      want_s1 <= 1'b0;
      want_s3 <= 1'b0;
      want_s2 <= 1'b0;
      cmsel   <= 1'b0;
    end else begin
      want_s1 <= mode_next == SAMPLE || mode_next == INTEGRATE;
      want_s3 <= mode_next == SAMPLE;
      want_s2 <= mode_next == READ;
      cmsel   <= mode_next == READ;
    end

  always_ff @(negedge clk or posedge force_open)
    if (force_open) begin
      held_s1 <= 1'b0;
      held_s2 <= 1'b0;
      held_s3 <= 1'b0;
    end else begin
      held_s1 <= want_s1;
      held_s2 <= want_s2;
      held_s3 <= want_s3;
    end

  // Switches open on the rising edge, and a switch that conflicts with one just
  // opened closes on the following falling edge.
  assign s1 = want_s1 && !held_s2;
  assign s3 = want_s3 && !held_s2;
  assign s2 = want_s2 && !held_s1 && !held_s3;

  // LATCH STROBE
  logic strobe_late;

  always_ff @(negedge clk or negedge run)
    if (!run) strobe_late <= 1'b0;
    else      strobe_late <= strobe;

  assign lclk = strobe && strobe_late;

endmodule
