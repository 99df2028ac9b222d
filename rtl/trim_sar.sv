`timescale 1ns / 1ps

module trim_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       load,
    input  logic [4:0] load_code,
    input  logic       load_half,
    input  logic       cmp_out,
    output logic [4:0] trim,
    output logic       trimh,
    output logic       cmp_clk,
    output logic       done
);

  typedef enum logic [2:0] {
    IDLE,
    SETTLE,
    STROBE,
    DECIDE,
    FINISHED
  } state_t;

  state_t     state;
  logic [4:0] trial;
  logic [2:0] count;

  // cmp_out is read one edge after the strobe falls, so the comparator's
  // latch must hold its decision through the precharge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state   <= IDLE;
      trial   <= 5'b10000;
      trim    <= 5'b10000;
      trimh   <= 1'b0;
      count   <= 3'd0;
      cmp_clk <= 1'b0;
      done    <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          if (start) begin
            trial <= 5'b10000;
            trim  <= 5'b10000;
            trimh <= 1'b0;
            count <= 3'd0;
            done  <= 1'b0;
            state <= SETTLE;
          end else if (load) begin
            trim  <= load_code;
            trimh <= load_half;
            done  <= 1'b1;
          end
        end

        // eight cycles for the amplifier and the DAC
        SETTLE: begin
          count <= count + 3'd1;
          if (count == 3'd7) begin
            cmp_clk <= 1'b1;
            state   <= STROBE;
          end
        end

        STROBE: begin
          cmp_clk <= 1'b0;
          state   <= DECIDE;
        end

        // out above out_ref means the code is too high. the search leaves
        // out below out_ref by up to one step, so the half unit is moved to
        // trim_a once it ends to centre the residual
        DECIDE: begin
          if (trial[0]) begin
            if (cmp_out) trim <= trim & ~trial;
            trimh <= 1'b1;
            done  <= 1'b1;
            state <= FINISHED;
          end else begin
            trim  <= (cmp_out ? trim & ~trial : trim) | (trial >> 1);
            trial <= trial >> 1;
            count <= 3'd0;
            state <= SETTLE;
          end
        end

        FINISHED: begin
          if (!start) state <= IDLE;
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
