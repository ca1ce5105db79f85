// Reset test of dll_logic: counts output bits still unknown after reset.
`timescale 1ns / 1ps

module reset_tb;

  localparam int NBANDS = 8;

  // INPUTS
  logic        PCLK = 1'b0, CLK_L = 1'b0, PRESETn = 1'b0;
  logic [3:0]  ADDR = '0;
  logic [15:0] WDATA = '0;
  logic        WR = 1'b0, RD = 1'b0;
  logic [3:0]  dec = '0;
  logic        clhi = 1'b0, cllo = 1'b0;

  // OUTPUTS
  wire [15:0]       RDATA;
  wire [NBANDS-2:0] band_th;
  wire              turbo, force_up, pump_en, preset, locked, lol;

  dll_logic dut (
    .PCLK(PCLK), .PRESETn(PRESETn), .ADDR(ADDR), .WDATA(WDATA), .WR(WR), .RD(RD), .RDATA(RDATA),
    .CLK_L(CLK_L), .dec(dec), .clhi(clhi), .cllo(cllo), .band_th(band_th), .turbo(turbo),
    .force_up(force_up), .pump_en(pump_en), .preset(preset), .locked(locked), .lol(lol)
  );

  always #5.0 PCLK = ~PCLK;
  always #2.5 CLK_L = ~CLK_L;

  // UNKNOWN BITS
  // A pin bit counts once however many checks see it unknown; RDATA counts once per address.
  logic [NBANDS+4:0] pin_unknown = '0;
  logic [15:0]       rdata_unknown [16];

  function automatic string pin_name(input int i);
    case (i)
      0:       return "lol";
      1:       return "locked";
      2:       return "preset";
      3:       return "pump_en";
      4:       return "force_up";
      5:       return "turbo";
      default: return $sformatf("band_th[%0d]", i - 6);
    endcase
  endfunction

  task automatic check_pins(input string when);
    logic [NBANDS+4:0] pins;
    pins = {band_th, turbo, force_up, pump_en, preset, locked, lol};
    for (int i = 0; i < $bits(pins); i++)
      if (pins[i] !== 1'b0 && pins[i] !== 1'b1) begin
        if (!pin_unknown[i])
          $display("unknown %s: %s = %b", when, pin_name(i), pins[i]);
        pin_unknown[i] = 1'b1;
      end
  endtask

  task automatic check_reads();
    for (int a = 0; a < 16; a++) begin
      @(negedge PCLK);
      ADDR = a[3:0];
      RD   = 1'b1;
      #1;
      for (int i = 0; i < 16; i++)
        if (RDATA[i] !== 1'b0 && RDATA[i] !== 1'b1) begin
          if (!rdata_unknown[a][i])
            $display("unknown read: RDATA[%0d] at address %0d = %b", i, a, RDATA[i]);
          rdata_unknown[a][i] = 1'b1;
        end
    end
    @(negedge PCLK);
    RD   = 1'b0;
    ADDR = '0;
  endtask

  initial begin
    int count;
    // A wider band_th on the logic than here would be cut off unseen.
    if ($bits(dut.band_th) > $bits(band_th))
      $fatal(1, "band_th of dll_logic has %0d bits, the testbench watches %0d", $bits(dut.band_th),
             $bits(band_th));
    foreach (rdata_unknown[a])
      rdata_unknown[a] = '0;

    // in reset, both clocks running
    repeat (8) @(posedge PCLK);
    check_pins("in reset");
    check_reads();

    // released, core left disabled
    @(negedge PCLK);
    PRESETn = 1'b1;
    repeat (16) @(posedge PCLK);
    check_pins("after reset");
    check_reads();
    repeat (4) @(posedge PCLK);
    check_pins("after reads");

    count = 0;
    for (int i = 0; i < $bits(pin_unknown); i++)
      count += pin_unknown[i];
    foreach (rdata_unknown[a])
      for (int i = 0; i < 16; i++)
        count += rdata_unknown[a][i];
    $display("reset_x_outputs %0d", count);
    $finish;
  end

endmodule
