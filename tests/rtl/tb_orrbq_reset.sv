`timescale 1ns/1ps

module tb_orrbq_reset;

  localparam real ClkPeriod = 1.0e9 / 32768.0;
  localparam int  Cases     = 27;
  localparam int  HeldEdges = 4;

  // one instance for each of x, 0 and 1 on clk, en and osc
  logic             tick = 1'b0;
  logic             running = 1'b0;
  logic             rstn = 1'bx;
  logic [Cases-1:0] clk_level;
  logic [Cases-1:0] clk;
  logic [Cases-1:0] en;
  logic [Cases-1:0] osc;
  logic [4:0]       code [Cases];
  logic [Cases-1:0] done;
  logic [Cases-1:0] osc_en;
  logic [Cases-1:0] kick;

  int checks = 0;
  int unknown_bits = 0;

  function automatic logic level(input int index);
    case (index)
      0:       return 1'bx;
      1:       return 1'b0;
      default: return 1'b1;
    endcase
  endfunction

  for (genvar index = 0; index < Cases; index++) begin : cases
    initial begin
      clk_level[index] = level(index % 3);
      en[index]        = level((index / 3) % 3);
      osc[index]       = level(index / 9);
    end

    assign clk[index] = running ? tick : clk_level[index];

    orrbq_cal dut (
      .clk    (clk[index]),
      .rstn   (rstn),
      .en     (en[index]),
      .osc    (osc[index]),
      .code   (code[index]),
      .done   (done[index]),
      .osc_en (osc_en[index]),
      .kick   (kick[index])
    );
  end

  always #(ClkPeriod / 2.0) tick = ~tick;

  task automatic check(input string stage);
    for (int index = 0; index < Cases; index++) begin
      logic [7:0] outputs;
      int         count = 0;
      outputs = {code[index], done[index], osc_en[index], kick[index]};
      for (int position = 0; position < 8; position++)
        if (outputs[position] === 1'bx || outputs[position] === 1'bz)
          count++;
      checks++;
      unknown_bits += count;
      if (count > 0)
        $display("unknown %s clk=%b en=%b osc=%b code=%b done=%b osc_en=%b kick=%b",
                 stage, clk_level[index], en[index], osc[index], code[index],
                 done[index], osc_en[index], kick[index]);
    end
  endtask

  initial begin
    // every register is unknown and no clock runs when rstn falls
    #1000;
    rstn = 1'b0;
    #1;
    check("after_fall");

    running = 1'b1;
    repeat (HeldEdges) @(posedge tick);
    #1000;
    check("held");

    // release away from a clock edge, then look once more after the next edge,
    // which the enable synchroniser has not yet passed on
    @(negedge tick);
    #(ClkPeriod / 4.0);
    rstn = 1'b1;
    #1;
    check("after_release");
    @(posedge tick);
    #1000;
    check("first_edge");

    $display("checks = %0d", checks);
    $display("unknown_bits = %0d", unknown_bits);
    $finish(0);
  end

endmodule
