// phases: the sensor front end's switch phases, for the bench-speed stand-in.
// Eight master-clock ticks a cycle (plan, section 3.5):
//   tick 0 dead; ticks 1-3 PRE and AZ (and RST in the first cycle of a
//   conversion); tick 4 dead; ticks 5-6 SHP when c1 = 1, else SHB;
//   AZB is AZ inverted; LAT is high in ticks 7 and 0, so it rises as the
//   share falls and falls as PRE rises; at the start of tick 0, one tick
//   after LAT rose, c1 takes CMP (the decision edge CS_d).
// CLK comes from ngspice's event-driven part; outputs change on its rising
// edge only, so each cycle has four output edge instants (EDGES = 4).
//
// CLKB is CLK inverted in the event-driven part (1 ns later). A rising edge
// of CLK counts only if CLKB has risen since the last one that counted.
// Without this, d_cosim (ngspice 45) took 57 of 8000 rising edges twice in
// a 1000-cycle run, after analog steps that ngspice rejected (the Verilated
// model cannot step back), so some cycles had 7 ticks and a PRE of 2 ticks
// (docs/bench-speed.md).
`timescale 1ns/1ns

module phases(CLK, CLKB, CMP, RST, PRE, AZ, AZB, LAT, SHP, SHB);
   input wire CLK, CLKB, CMP;
   output reg RST, PRE, AZ, AZB, LAT, SHP, SHB;

   parameter N_TOT = 1000;   // cycles of a conversion
   // EDGES = 4: the plan's timing, four output edge instants a cycle.
   // EDGES = 3: PRE and AZ also in ticks 7 and 0, so they rise when SHP or SHB
   // falls (no dead tick there); only to measure what one edge instant costs,
   // since it breaks the one-tick non-overlap of the plan (AZ then also
   // overlaps LAT and the decision).
   parameter EDGES = 4;

   reg [2:0]  tick;          // tick now being driven, 0..7
   reg [10:0] cycle;         // cycles begun, saturates at N_TOT
   reg        c1;            // decision of the last cycle: share C_PTAT
   reg        taken;         // toggles on each CLK edge that counts
   reg        armed_to;      // differs from taken once CLKB has risen since

   wire [2:0] next = tick + 3'd1;
   wire       pre_next = ((next >= 3'd1) && (next <= 3'd3))
                         || ((EDGES == 3) && ((next == 3'd7) || (next == 3'd0)));

   initial begin
      tick = 3'd0;
      cycle = 11'd0;
      c1 = 1'b0;
      taken = 1'b0;
      armed_to = 1'b1;       // the first rising edge counts
      // Every output starts low. d_cosim drives 0 until the model's first
      // evaluation, so an AZB starting high would rise off the grid (at 10 ns);
      // AZB is AZ inverted from the first clock edge on.
      RST = 1'b0; PRE = 1'b0; AZ = 1'b0; AZB = 1'b0; LAT = 1'b0; SHP = 1'b0; SHB = 1'b0;
   end

   always @(posedge CLKB)
      armed_to <= !taken;

   always @(posedge CLK) begin
      if (armed_to != taken) begin
         taken <= armed_to;
         tick <= next;
         PRE <= pre_next;
         AZ  <= pre_next;
         AZB <= !pre_next;
         LAT <= (next == 3'd7) || (next == 3'd0);
         RST <= pre_next && (cycle == 11'd0);
         SHP <= ((next == 3'd5) || (next == 3'd6)) && c1;
         SHB <= ((next == 3'd5) || (next == 3'd6)) && !c1;
         if (next == 3'd0)
            c1 <= CMP;
         if ((next == 3'd0) && (cycle != N_TOT[10:0]))
            cycle <= cycle + 11'd1;
      end
   end
endmodule
