`timescale 1ns / 1ps

// Successive-approximation search for the offset DAC code of one ORIT channel.
// en powers the analog blocks directly, so en low clears the synchroniser and the search at
// once, however short the pulse, and a full search follows the next rise. en is synchronised
// by two flip-flops, and the third rising clk edge after en sets the MSB trial (100000) and
// raises cal_en, so the comparator strobes on the falling edges in between. Each later rising
// edge clears the trial bit if cmp says the output is still positive, sets the next lower
// bit, and the ninth edge raises done and drops cal_en.
module orit_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       cmp,
    output logic [5:0] code,
    output logic       cal_en,
    output logic       done
);

  localparam logic [5:0] MIDSCALE = 6'b100000;

  logic       en_meta;
  logic       en_sync;
  logic       clear_n;
  logic [5:0] trial;

  // en low acts as an asynchronous clear, released through the synchroniser
  // always_comb runs once at time zero after the flip-flops' processes have started, so an
  // en held low from power-up clears them before the first clock edge, as in silicon.
  always_comb clear_n = rst_n & en;

  // en synchroniser
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      en_meta <= 1'b0;
      en_sync <= 1'b0;
    end else begin
      en_meta <= 1'b1;
      en_sync <= en_meta;
    end
  end

  // search
  // Its clear is released while en_sync is still low, so a release near a clock edge
  // leaves the state where it is.
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      code   <= MIDSCALE;
      trial  <= '0;
      cal_en <= 1'b0;
      done   <= 1'b0;
    end else if (!en_sync) begin
      code   <= MIDSCALE;
      trial  <= '0;
      cal_en <= 1'b0;
      done   <= 1'b0;
    end else if (!cal_en && !done) begin
      code   <= MIDSCALE;
      trial  <= MIDSCALE;
      cal_en <= 1'b1;
    end else if (cal_en) begin
      code  <= (cmp ? code & ~trial : code) | (trial >> 1);
      trial <= trial >> 1;
      if (trial[0]) begin
        cal_en <= 1'b0;
        done   <= 1'b1;
      end
    end
  end

endmodule
