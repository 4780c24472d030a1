// arnica_ctrl: calibration and conversion sequencer of the arnica-sar converter.
//
// Every flop is clocked on the FALLING edge of clk: the comparator (comp_core) evaluates while
// clk is high and holds dec through the low half, the bottom plates settle in the low half.
//
// Reset: rst_n clears a 2-flop synchroniser asynchronously; its output (rst_sync_n) resets the
// state asynchronously and is released at a falling edge, two edges after rst_n rises.
// Reset state: all switches open (smp = cals = shrt = 0), bottom plates in the sample state,
// trim = 0, dout = 0, dvalid = 0, ready = 0, trim_out = 0.
//
// Bottom plates (1 = plate at VREF). Sample state, both sides: bpa = 1 except bpa[8] = 0, bpb = 0.
//
// Calibration (trim_ovr = 0 at the first falling edge after the synchronised release, edge c0):
//   c0          cals = 1, shrt = 1, plates in the sample state (VCM tracks, 3 cycles)
//   c3          cals = 0, shrt stays 1
//   c4          bpa_p[8] = bpa_n[8] = 1 (common-mode lift, +VREF/4) and trial trim[5] = 1
//   c5..c52     48 decisions, 8 per trim bit, MSB first. The 8th decision of bit b resolves it:
//               ones >= 5 of 8 -> trim[b] = 0 (code too high), else trim[b] stays 1, and the
//               next bit's trial is set at the same edge.
//               Tie rule: a 4-4 tie keeps the bit at 1 (strict majority of ones needed to clear).
//   c52         ready = 1, trim_out = trim, shrt = 0, lift removed, smp = 1: conversion phase 0.
//   READY rises at the 55th falling edge after rst_n rises (2 synchroniser edges + c0..c52).
// trim_ovr = 1 at c0: no calibration; at c0 ready = 1, trim = trim_out = trim_in and conversions
//   start; while converting with trim_ovr = 1, trim follows trim_in at every falling edge.
//   trim_ovr is a static test pin: change it only with rst_n low.
//
// Conversion, 16 phases; phase p starts at a falling edge:
//   phase 0..4  smp = 1, plates in the sample state (5 cycles of tracking)
//   phase 5     smp = 0 (sampling instant), plates unchanged
//   phase 6     bpa_p[8] = bpa_n[8] = 1 (lift); decision k (k = 1..10) is evaluated in the high
//               half of phase 5+k and taken at the falling edge that ends it.
//   D(j), j = 9..1 (taken entering phase 16-j): dec = 1 (P > N): bpa_p[j-1] = 0, bpb_n[j-1] = 1;
//               dec = 0: bpa_n[j-1] = 0, bpb_p[j-1] = 1. D0 switches nothing.
//   The edge that takes D0 starts the next conversion's phase 0: dout = D9..D0 (offset binary,
//   512 just above 0 V), dvalid = 1 for that one cycle, smp = 1, plates to the sample state.

module arnica_ctrl #(
  parameter int unsigned N_VCM   = 3,  // calibration: cycles of VCM tracking (cals = 1)
  parameter int unsigned N_TRACK = 5   // conversion: cycles of input tracking (smp = 1)
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       dec,
  input  logic       trim_ovr,
  input  logic [5:0] trim_in,
  output logic       smp,
  output logic       cals,
  output logic       shrt,
  output logic [8:0] bpa_p,
  output logic [8:0] bpb_p,
  output logic [8:0] bpa_n,
  output logic [8:0] bpb_n,
  output logic [5:0] trim,
  output logic [9:0] dout,
  output logic       dvalid,
  output logic       ready,
  output logic [5:0] trim_out
);

  localparam logic [8:0] BPA_SAMPLE = 9'b0_1111_1111;
  localparam logic [8:0] BPB_SAMPLE = 9'b0_0000_0000;
  // Conversion phases: tracking 0..N_TRACK-1, sampling instant N_TRACK, lift N_TRACK+1,
  // ten decisions ending phases N_TRACK+1 .. N_TRACK+10 (the last one is the conversion's end).
  localparam int unsigned P_SAMPLE = N_TRACK;
  localparam int unsigned P_LAST   = N_TRACK + 10;
  localparam int unsigned PW       = $clog2(P_LAST + 1);
  localparam logic [PW-1:0] P_SAMPLE_C = PW'(P_SAMPLE);
  localparam logic [PW-1:0] P_LAST_C   = PW'(P_LAST);
  localparam logic [PW-1:0] P_FIRST_DEC_C = PW'(P_SAMPLE + 1); // phase ended by decision D9
  localparam int unsigned VW = (N_VCM > 1) ? $clog2(N_VCM) : 1;
  localparam logic [VW-1:0] VCM_LAST_C = VW'(N_VCM - 1);

  typedef enum logic [2:0] {
    S_RESET,     // reset state, waits for the first edge after the synchronised release
    S_CAL_VCM,   // cals = 1, shrt = 1
    S_CAL_HOLD,  // cals = 0, shrt = 1, one cycle before the lift
    S_CAL_TRIM,  // 6 x 8 trim decisions
    S_CONV       // conversions
  } state_t;

  // ---- reset synchroniser: asynchronous assertion, release at a falling edge ----
  logic [1:0] rst_sync;
  logic       rst_sync_n;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};
  end
  assign rst_sync_n = rst_sync[1];

  // ---- state ----
  state_t        state;
  logic [VW-1:0] vcm_cnt;    // VCM tracking cycle count
  logic [2:0]    cal_bit;    // trim bit under trial (5 .. 0)
  logic [2:0]    cal_n;      // decisions taken for this bit, minus one
  logic [3:0]    cal_ones;   // ones among the decisions taken for this bit
  logic [PW-1:0] phase;      // conversion phase
  logic [9:1]    code;       // decisions D9..D1 of the conversion under way

  // Number of ones among the 8 decisions, counting the one taken at this edge.
  logic [3:0] ones_now;
  assign ones_now = cal_ones + {3'b000, dec};

  // Trim with the bit under trial resolved: 5 or more ones of 8 clear it (the comparator says
  // P > N too often, so the code is too high); a 4-4 tie, or fewer ones, keeps it at 1.
  logic [5:0] bit_mask, trim_res, trial_next;
  assign bit_mask   = 6'b00_0001 << cal_bit;
  assign trim_res   = (ones_now >= 4'd5) ? (trim & ~bit_mask) : trim;
  assign trial_next = bit_mask >> 1;

  // Bit of the DAC switched by the decision taken at the end of phase `phase`:
  // decision D(j), j = 9 - (phase - P_FIRST_DEC), switches bit j-1.
  logic [3:0] dbit_j;        // j of the decision taken at this edge (valid for 9 .. 1)
  assign dbit_j = 4'(4'd9 - 4'(phase - P_FIRST_DEC_C));

  always_ff @(negedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      state    <= S_RESET;
      vcm_cnt  <= '0;
      cal_bit  <= 3'd5;
      cal_n    <= 3'd0;
      cal_ones <= 4'd0;
      phase    <= '0;
      code     <= 9'd0;
      smp      <= 1'b0;
      cals     <= 1'b0;
      shrt     <= 1'b0;
      bpa_p    <= BPA_SAMPLE;
      bpa_n    <= BPA_SAMPLE;
      bpb_p    <= BPB_SAMPLE;
      bpb_n    <= BPB_SAMPLE;
      trim     <= 6'd0;
      dout     <= 10'd0;
      dvalid   <= 1'b0;
      ready    <= 1'b0;
      trim_out <= 6'd0;
    end else begin
      dvalid <= 1'b0;
      case (state)
        S_RESET: begin
          if (trim_ovr) begin
            // Test path: no calibration, the trim comes from the pins.
            state    <= S_CONV;
            phase    <= '0;
            smp      <= 1'b1;
            ready    <= 1'b1;
            trim     <= trim_in;
            trim_out <= trim_in;
          end else begin
            state   <= S_CAL_VCM;
            vcm_cnt <= '0;
            cals    <= 1'b1;
            shrt    <= 1'b1;
          end
        end

        S_CAL_VCM: begin
          if (vcm_cnt == VCM_LAST_C) begin
            state <= S_CAL_HOLD;
            cals  <= 1'b0;
          end else begin
            vcm_cnt <= vcm_cnt + 1'b1;
          end
        end

        S_CAL_HOLD: begin
          // Common-mode lift of both shorted top plates and the first trial, trim = 100000.
          state    <= S_CAL_TRIM;
          bpa_p[8] <= 1'b1;
          bpa_n[8] <= 1'b1;
          trim     <= 6'b10_0000;
          cal_bit  <= 3'd5;
          cal_n    <= 3'd0;
          cal_ones <= 4'd0;
        end

        S_CAL_TRIM: begin
          if (cal_n == 3'd7) begin
            // 8th decision of this bit: resolved per the majority and tie rule above.
            cal_n    <= 3'd0;
            cal_ones <= 4'd0;
            if (cal_bit == 3'd0) begin
              // Calibration done: the first conversion starts at this edge.
              trim     <= trim_res;
              trim_out <= trim_res;
              ready    <= 1'b1;
              shrt     <= 1'b0;
              smp      <= 1'b1;
              bpa_p    <= BPA_SAMPLE;
              bpa_n    <= BPA_SAMPLE;
              state    <= S_CONV;
              phase    <= '0;
            end else begin
              trim    <= trim_res | trial_next;  // next bit's trial at the same edge
              cal_bit <= cal_bit - 3'd1;
            end
          end else begin
            cal_n    <= cal_n + 3'd1;
            cal_ones <= ones_now;
          end
        end

        S_CONV: begin
          if (trim_ovr) begin
            trim     <= trim_in;
            trim_out <= trim_in;
          end
          if (phase == P_LAST_C) begin
            // D0 taken: result out, next conversion's phase 0.
            dout   <= {code[9:1], dec};
            dvalid <= 1'b1;
            smp    <= 1'b1;
            bpa_p  <= BPA_SAMPLE;
            bpa_n  <= BPA_SAMPLE;
            bpb_p  <= BPB_SAMPLE;
            bpb_n  <= BPB_SAMPLE;
            code   <= 9'd0;
            phase  <= '0;
          end else begin
            phase <= phase + 1'b1;
            if (phase == P_SAMPLE_C - 1'b1) begin
              smp <= 1'b0;                       // entering the sampling phase
            end else if (phase == P_SAMPLE_C) begin
              bpa_p[8] <= 1'b1;                  // entering the lift phase
              bpa_n[8] <= 1'b1;
            end else if (phase > P_SAMPLE_C) begin
              // D(j), j = 9 .. 1, switches bit j-1.
              code[dbit_j] <= dec;
              if (dec) begin
                bpa_p[dbit_j - 4'd1] <= 1'b0;
                bpb_n[dbit_j - 4'd1] <= 1'b1;
              end else begin
                bpa_n[dbit_j - 4'd1] <= 1'b0;
                bpb_p[dbit_j - 4'd1] <= 1'b1;
              end
            end
          end
        end

        default: state <= S_RESET;
      endcase
    end
  end

endmodule
