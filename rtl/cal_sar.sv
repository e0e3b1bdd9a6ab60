// Power-up calibration sequencer with a two-pass 5-bit successive approximation.
// After rst_n is released the filter is held in calibration while the bias settles, then every trial
// resets node a, lets Gaa integrate the bench reference for a fixed count, strobes the comparator and
// clears the trial bit when node a crossed the threshold (G too high). The second pass repeats the search
// with the reference and threshold negated (pol), and the final code is the rounded mean of both passes.
module cal_sar (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  output logic [4:0] code,
  output logic       done,
  output logic       cal,
  output logic       pol,
  output logic       rst_int,
  output logic       samp,
  output logic       strobe,
  output logic [4:0] pass1,
  output logic [4:0] pass2
);

  localparam int SettleCycles    = 64;
  localparam int ResetCycles     = 10;
  localparam int IntegrateCycles = 167;

  localparam logic [4:0] MidCode = 5'b10000;

  typedef enum logic [2:0] {
    SETTLE,
    RESET,
    INTEGRATE,
    DECIDE,
    UPDATE,
    CLOSE,
    DONE
  } state_t;

  state_t     state;
  logic [7:0] count;
  logic [4:0] trial;
  logic       crossed;
  logic [4:0] mean;

  // In pass 2 node a ramps negative against the negated threshold, so a low comparator output means crossed
  assign crossed = cmp ^ pol;
  assign mean    = 5'(({1'b0, pass1} + {1'b0, code} + 6'd1) >> 1);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state   <= SETTLE;
      count   <= 8'(SettleCycles - 1);
      trial   <= MidCode;
      code    <= MidCode;
      pass1   <= '0;
      pass2   <= '0;
      done    <= 1'b0;
      cal     <= 1'b1;
      pol     <= 1'b0;
      rst_int <= 1'b1;
      samp    <= 1'b1;
      strobe  <= 1'b0;
    end else begin
      case (state)
        SETTLE: begin
          if (count != 0) begin
            count <= count - 8'd1;
          end else begin
            state <= RESET;
            count <= 8'(ResetCycles - 1);
          end
        end

        RESET: begin
          if (count != 0) begin
            count <= count - 8'd1;
          end else begin
            state   <= INTEGRATE;
            count   <= 8'(IntegrateCycles - 1);
            rst_int <= 1'b0;
            samp    <= 1'b0;
          end
        end

        INTEGRATE: begin
          if (count != 0) begin
            count <= count - 8'd1;
          end else begin
            state  <= DECIDE;
            strobe <= 1'b1;
          end
        end

        // The comparator has had the whole strobe cycle to decide, and its latch holds through precharge
        DECIDE: begin
          state  <= UPDATE;
          strobe <= 1'b0;
          if (crossed) code <= code & ~trial;
        end

        UPDATE: begin
          state   <= RESET;
          count   <= 8'(ResetCycles - 1);
          rst_int <= 1'b1;
          samp    <= 1'b1;
          if (!trial[0]) begin
            trial <= trial >> 1;
            code  <= code | (trial >> 1);
          end else if (!pol) begin
            pass1 <= code;
            pol   <= 1'b1;
            trial <= MidCode;
            code  <= MidCode;
          end else begin
            state <= CLOSE;
            pass2 <= code;
            code  <= mean;
            samp  <= 1'b0;
          end
        end

        // One more reset with the final code, so the filter starts from rest when cal drops
        CLOSE: begin
          if (count != 0) begin
            count <= count - 8'd1;
          end else begin
            state   <= DONE;
            cal     <= 1'b0;
            pol     <= 1'b0;
            rst_int <= 1'b0;
            done    <= 1'b1;
          end
        end

        default: ;
      endcase
    end
  end

endmodule
