// ============================================================================
// far_sar.sv                 offset null and trim search of far
// ============================================================================

module far_sar (
  input  logic       clk,        // 1 MHz, never gated here
  input  logic       en,         // low: asynchronous reset; rising: trim
  input  logic       cmp,        // 1: current into INA exceeds INB
  output logic [5:0] code,       // resistor DAC
  output logic [5:0] null_code,  // offset null DAC
  output logic       nulling,    // null search and its wait
  output logic       done,
  output logic       sat,
  output logic       trim,
  output logic       ph,         // 0: search + levels, 1: search - levels
  output logic       cmp_en      // comparator strobe enable
);

  // ---- constants ----------------------------------------------------------
  localparam logic [5:0] MID       = 6'b100000;  // reset value and first trial
  localparam logic [2:0] WAIT_NULL = 3'd7;       // 8 cycles before the null
  localparam logic [2:0] WAIT_SWAP = 3'd1;       // 2 cycles before each search

  // ---- EN release ---------------------------------------------------------
  // two flops on the ungated clock, reset by raw EN
  logic en_sync, run;
  always_ff @(posedge clk or negedge en)
    if (!en) begin
      en_sync <= 1'b0;
      run     <= 1'b0;
    end else begin
      en_sync <= 1'b1;
      run     <= en_sync;
    end

  // ---- search state -------------------------------------------------------
  logic [2:0] wait_count;    // wait cycles left
  logic [5:0] bit_trial;     // one-hot bit under trial
  logic [5:0] code_plus;     // result of search +
  logic       rail;          // the null or search + ended at 0 or 63
  logic       nulling_q;
  logic       trim_q;

  // ---- decision -----------------------------------------------------------
  logic       keep;          // the trial bit survives this decision
  logic [5:0] trial;         // register under trial
  logic [5:0] next;          // after this decision, next trial bit set
  /* verilator lint_off UNUSEDSIGNAL */
  logic [6:0] sum;           // bit 0 is shifted out
  /* verilator lint_on UNUSEDSIGNAL */
  logic [5:0] mean;
  logic       next_rail;
  logic       mean_rail;

  // null and search -: CMP = 1 keeps the bit; search +: CMP = 1 clears it
  assign keep      = (nulling_q || ph) ? cmp : ~cmp;
  assign trial     = nulling_q ? null_code : code;
  assign next      = (trial & ~bit_trial) | (keep ? bit_trial : 6'd0) | (bit_trial >> 1);
  assign sum       = {1'b0, code_plus} + {1'b0, next} + 7'd1;
  assign mean      = sum[6:1];
  assign next_rail = (next == 6'd0) || (next == 6'd63);
  assign mean_rail = (mean == 6'd0) || (mean == 6'd63);

  // ---- sequence -----------------------------------------------------------
  // One cycle a bit: the trial is set at CLK rise, the comparator's latch is strobed at the
  // following fall, and its held decision is read at the next rise. CMP_EN stays high through
  // the six bits of each search and low in every wait. Only these flops stop after DONE.
  always_ff @(posedge clk or negedge en)
    if (!en) begin
      code       <= MID;
      null_code  <= MID;
      nulling_q  <= 1'b1;
      done       <= 1'b0;
      sat        <= 1'b0;
      ph         <= 1'b0;
      cmp_en     <= 1'b0;
      wait_count <= WAIT_NULL;
      bit_trial  <= MID;
      code_plus  <= 6'd0;
      rail       <= 1'b0;
      trim_q     <= 1'b1;
    end else if (run && !done) begin
      if (!cmp_en) begin
        // wait: the first trial, MID, is already set
        if (wait_count == 3'd0) begin
          cmp_en    <= 1'b1;
          bit_trial <= MID;
        end else begin
          wait_count <= wait_count - 3'd1;
        end
      end else if (!bit_trial[0]) begin
        // bits 5..1
        if (nulling_q) null_code <= next;
        else           code      <= next;
        bit_trial <= bit_trial >> 1;
      end else if (nulling_q) begin
        // end of the null: it holds until EN low
        null_code  <= next;
        rail       <= next_rail;
        nulling_q  <= 1'b0;
        cmp_en     <= 1'b0;
        wait_count <= WAIT_SWAP;
      end else if (!ph) begin
        // end of search +
        code_plus  <= next;
        rail       <= rail || next_rail;
        code       <= MID;
        ph         <= 1'b1;
        cmp_en     <= 1'b0;
        wait_count <= WAIT_SWAP;
      end else begin
        // end of search -: the rounded mean
        code   <= mean;
        sat    <= rail || next_rail || mean_rail;
        done   <= 1'b1;
        trim_q <= 1'b0;
        cmp_en <= 1'b0;
      end
    end

  // ---- steering outputs ---------------------------------------------------
  // gated by raw EN, so EN low releases X and Y at once
  assign trim    = trim_q & en;
  assign nulling = nulling_q & en;

endmodule
