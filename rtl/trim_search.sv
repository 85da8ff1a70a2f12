`timescale 1ns / 1ps

module trim_search (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       MODE,
    input  logic [3:0] TPIN,
    input  logic       DEC,
    output logic [3:0] T,
    output logic       DONE,
    output logic       EN,
    output logic       CHOP,
    output logic       EQB,
    output logic       STROBE
);

  localparam int WAIT_CYCLES = 64;
  localparam logic [3:0] FIRST_CODE = 4'b1000;

  typedef enum logic [2:0] {
    WAIT,
    START,
    HALF_A,
    HALF_B,
    SETTLED
  } phase_t;

  // reset and mode: asserted at once, released on CLK
  logic [1:0] reset_sync;
  logic [1:0] mode_sync;
  logic       run;

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      reset_sync <= 2'b00;
      mode_sync  <= 2'b00;
    end else begin
      reset_sync <= {reset_sync[0], 1'b1};
      mode_sync  <= {mode_sync[0], MODE};
    end
  end

  assign run = reset_sync[1] & mode_sync[1];

  // successive approximation, one chopped decision a bit
  phase_t     phase;
  logic [5:0] wait_count;
  logic [1:0] bit_index;
  logic [3:0] code;
  logic       en_q, chop_q, eqb_q, strobe_q, done_q;

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      phase      <= WAIT;
      wait_count <= '0;
      bit_index  <= 2'd3;
      code       <= FIRST_CODE;
      en_q       <= 1'b0;
      chop_q     <= 1'b0;
      eqb_q      <= 1'b0;
      strobe_q   <= 1'b0;
      done_q     <= 1'b0;
    end else if (!run) begin
      phase      <= WAIT;
      wait_count <= '0;
      bit_index  <= 2'd3;
      code       <= FIRST_CODE;
      en_q       <= 1'b0;
      chop_q     <= 1'b0;
      eqb_q      <= 1'b0;
      strobe_q   <= 1'b0;
      done_q     <= 1'b0;
    end else begin
      case (phase)
        WAIT: begin
          wait_count <= wait_count + 6'd1;
          if (wait_count == 6'(WAIT_CYCLES - 1)) begin
            phase <= START;
            en_q  <= 1'b1;
          end
        end

        START: phase <= HALF_A;

        HALF_A: begin
          phase    <= HALF_B;
          chop_q   <= 1'b1;
          eqb_q    <= 1'b1;
          strobe_q <= 1'b1;
        end

        HALF_B: begin
          // DEC high: the loop resonates above the LO, so the code is below the balance and the bit stays
          if (!DEC) code[bit_index] <= 1'b0;
          chop_q   <= 1'b0;
          eqb_q    <= 1'b0;
          strobe_q <= 1'b0;
          if (bit_index == 2'd0) begin
            phase  <= SETTLED;
            en_q   <= 1'b0;
            done_q <= 1'b1;
          end else begin
            phase                   <= HALF_A;
            bit_index               <= bit_index - 2'd1;
            code[bit_index - 2'd1] <= 1'b1;
          end
        end

        default: ;
      endcase
    end
  end

  // With MODE low the pins set the code at once and the detector stays off.
  assign T      = MODE ? code : TPIN;
  assign DONE   = MODE ? done_q : 1'b1;
  assign EN     = MODE & en_q;
  assign CHOP   = MODE & chop_q;
  assign EQB    = MODE & eqb_q;
  // the strobe is CLK's low phase in half B; strobe_q changes only while CLK is high
  assign STROBE = MODE & strobe_q & ~CLK;

endmodule
