// Talrin frequency counter

module talrin_counter #(
    parameter int WINDOW = 16,  // reference periods in one count
    parameter int SETTLE = 4    // reference periods from window close to done
) (
    input  logic       clk_div,
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       start,
    output logic [8:0] count,
    output logic       done
);

  typedef enum logic [2:0] {IDLE, CLEAR, ARM, OPEN, HOLD} state_t;

  state_t     state;
  logic [2:0] start_sync;
  logic [4:0] periods;
  logic       clear;
  logic       window;
  logic [8:0] div_count;

  // start synchroniser and edge detect
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) start_sync <= '0;
    else        start_sync <= {start_sync[1:0], start};
  end

  wire start_edge = start_sync[1] & ~start_sync[2];

  // reference-domain sequence: clear, one period for the divided clock to leave its clear,
  // open for WINDOW periods, hold SETTLE periods, capture
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state   <= IDLE;
      periods <= '0;
      clear   <= 1'b0;
      window  <= 1'b0;
      count   <= '0;
      done    <= 1'b0;
    end else if (start_edge) begin
      state   <= CLEAR;
      periods <= '0;
      clear   <= 1'b1;
      window  <= 1'b0;
      done    <= 1'b0;
    end else begin
      case (state)
        CLEAR: begin
          clear <= 1'b0;
          state <= ARM;
        end
        ARM: begin
          window <= 1'b1;
          state  <= OPEN;
        end
        OPEN: begin
          periods <= periods + 1'b1;
          if (periods == WINDOW - 1) begin
            window  <= 1'b0;
            periods <= '0;
            state   <= HOLD;
          end
        end
        HOLD: begin
          periods <= periods + 1'b1;
          if (periods == SETTLE - 1) begin
            count <= div_count;
            done  <= 1'b1;
            state <= IDLE;
          end
        end
        default: ;
      endcase
    end
  end

  // clear of the divided-clock domain: asserted at once, released on clk_div, so that a stopped
  // ring is held at zero rather than keeping the previous count
  logic       clear_n;
  logic [1:0] release_sync;
  logic       div_rst_n;

  assign clear_n = rst_n & ~clear;

  always_ff @(posedge clk_div or negedge clear_n) begin
    if (!clear_n) release_sync <= '0;
    else          release_sync <= {release_sync[0], 1'b1};
  end

  assign div_rst_n = release_sync[1];

  // window synchroniser and counter, saturating at the top
  logic [1:0] window_sync;

  always_ff @(posedge clk_div or negedge div_rst_n) begin
    if (!div_rst_n) begin
      window_sync <= '0;
      div_count   <= '0;
    end else begin
      window_sync <= {window_sync[0], window};
      if (window_sync[1] && div_count != '1) div_count <= div_count + 1'b1;
    end
  end

endmodule
