// Access sequencer that turns the sampled request into the array's timed controls.
module sequencer (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        EN,
    input  logic        WE,
    input  logic        SLEEP,
    input  logic [4:0]  ADDR,
    input  logic [7:0]  DIN,
    input  logic        MODE,
    input  logic        WL_DONE,
    input  logic        RBL_DONE,
    output logic [3:0]  ROW,
    output logic        WLEN,
    output logic [15:0] PRE,
    output logic [1:0]  WEN_N,
    output logic [7:0]  D_N,
    output logic [1:0]  ASSIST,
    output logic        COL,
    output logic        COL_N,
    output logic        RPRE_N,
    output logic        SAE,
    output logic        MODE_Q,
    output logic        SLEEP_N
);

  logic       write_q;      // access is a write
  logic [7:0] data_q;
  logic       start_q;      // toggles when an access starts
  logic       end_q;        // follows start_q when the access ends
  logic       wl_ok_q;      // low from RST_N until the next edge
  logic       start;
  logic       hold;
  logic       clear_n;
  logic       active;
  logic       window;
  logic       sense;
  logic       sleep_entry_n;
  logic       pre_off_q;    // high from the wake edge until CLK falls
  logic [1:0] assist_set_q; // write window of each half, a toggle pair as for the access
  logic [1:0] assist_clear_q;
  logic [7:0] data_set_q;   // write window of each data bit that drives a 1
  logic [7:0] data_clear_q;

  // No access starts while SLEEP is high or in the cycle after it falls.
  assign start = EN & RST_N & ~SLEEP & SLEEP_N;

  // ADDRESS AND DATA
  always_ff @(posedge CLK) begin
    if (!RST_N) begin
      ROW     <= '0;
      COL     <= 1'b0;
      write_q <= 1'b0;
      data_q  <= '0;
    end else if (EN) begin
      ROW     <= ADDR[4:1];
      COL     <= ADDR[0];
      write_q <= WE;
      data_q  <= DIN;
    end
  end

  always_ff @(posedge CLK) MODE_Q <= MODE;

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) wl_ok_q <= 1'b0;
    else        wl_ok_q <= 1'b1;
  end

  // SLEEP
  // SLEEP_N is sampled from SLEEP at CLK rising. With CLK low and no access under way it is
  // cleared at once, so that a stopped clock does not hold off the sleep.
  assign sleep_entry_n = ~(SLEEP & ~CLK & ~active);

  always_ff @(posedge CLK or negedge sleep_entry_n) begin
    if (!sleep_entry_n) SLEEP_N <= 1'b0;
    else                SLEEP_N <= ~SLEEP;
  end

  // The precharge returns at CLK falling of the wake cycle, after VSSC has had the high phase.
  // It is held off as soon as SLEEP_N falls, so that a sleep entered and left with CLK stopped
  // low, with no falling edge in between, still keeps the precharge off at the wake edge.
  always_ff @(negedge CLK or negedge SLEEP_N) begin
    if (!SLEEP_N) pre_off_q <= 1'b1;
    else          pre_off_q <= 1'b0;
  end

  // ACCESS WINDOW
  // A write holds its columns until the dummy wordline has fallen as well as CLK.
  assign hold = CLK | (write_q & WL_DONE);

  // The access is a toggle pair so that no register falls at the CLK edge that
  // starts the next access. The pair is cleared only once hold is low, which
  // leaves a write that RST_N interrupts to finish its release on WL_DONE.
  assign clear_n = RST_N | hold;

  always_ff @(posedge CLK or negedge clear_n) begin
    if (!clear_n)   start_q <= 1'b0;
    else if (start) start_q <= ~start_q;
  end

  always_ff @(negedge hold or negedge clear_n) begin
    if (!clear_n) end_q <= 1'b0;
    else          end_q <= start_q;
  end

  assign active = start_q ^ end_q;
  assign window = active & hold;

  // WORDLINE AND SENSE
  assign sense = active & CLK & ~write_q & wl_ok_q & RBL_DONE;
  assign SAE   = sense;
  assign WLEN  = active & CLK & wl_ok_q & ~sense;

  assign RPRE_N = window;
  assign COL_N  = ~COL;

  // WRITE WINDOW
  // ASSIST, WEN_N and D_N each come from their own toggle pair, set at CLK rising and released
  // with the access, so no output combines signals that switch on the same edge.
  always_ff @(posedge CLK or negedge clear_n) begin
    if (!clear_n) begin
      assist_set_q <= '0;
      data_set_q   <= '0;
    end else if (start & WE) begin
      assist_set_q <= assist_set_q ^ {ADDR[0], ~ADDR[0]};
      data_set_q   <= data_set_q ^ DIN;
    end
  end

  always_ff @(negedge hold or negedge clear_n) begin
    if (!clear_n) begin
      assist_clear_q <= '0;
      data_clear_q   <= '0;
    end else begin
      assist_clear_q <= assist_set_q;
      data_clear_q   <= data_set_q;
    end
  end

  assign ASSIST = assist_set_q ^ assist_clear_q;
  assign WEN_N  = ~(assist_set_q ^ assist_clear_q);
  assign D_N    = ~(data_set_q ^ data_clear_q);

  // COLUMNS
  // Column c sits in mux half (c div 2) mod 2 and carries data bit 2 (c div 4) + c mod 2.
  for (genvar column = 0; column < 16; column++) begin : g_column
    localparam int Half = (column / 2) % 2;
    localparam int Bit  = 2 * (column / 4) + column % 2;
    assign PRE[column] = ~(window & (~write_q | (COL != Half[0]) | data_q[Bit])) & SLEEP_N & ~pre_off_q;
  end

endmodule
