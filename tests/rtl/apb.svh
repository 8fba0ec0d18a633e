// ----------------------------------------------------------------------------
// apb.svh
// APB3 master tasks for the logic testbenches
// ----------------------------------------------------------------------------

// Included after the declarations of clk, psel, penable, pwrite, paddr, pwdata,
// prdata, pready and pslverr. Both phases are driven on the falling edge.
localparam logic [7:0] REG_CTRL   = 8'h00;
localparam logic [7:0] REG_PRESET = 8'h04;
localparam logic [7:0] REG_TRIM   = 8'h08;
localparam logic [7:0] REG_SEARCH = 8'h0c;
localparam logic [7:0] REG_GAIN   = 8'h10;
localparam logic [7:0] REG_WINDOW = 8'h14;
localparam logic [7:0] REG_LIMIT  = 8'h18;
localparam logic [7:0] REG_SPAN   = 8'h1c;
localparam logic [7:0] REG_STATUS = 8'h20;
localparam logic [7:0] REG_CODES  = 8'h24;
localparam logic [7:0] REG_BAND   = 8'h28;

bit apb_error;

task automatic apb_write(input logic [7:0] address, input logic [31:0] data);
    @(negedge clk);
    psel    = 1'b1;
    penable = 1'b0;
    pwrite  = 1'b1;
    paddr   = address;
    pwdata  = data;
    @(negedge clk);
    penable = 1'b1;
    @(posedge clk);
    apb_error = pslverr;
    @(negedge clk);
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
endtask

task automatic apb_read(input logic [7:0] address, output logic [31:0] data);
    @(negedge clk);
    psel    = 1'b1;
    penable = 1'b0;
    pwrite  = 1'b0;
    paddr   = address;
    @(negedge clk);
    penable = 1'b1;
    @(posedge clk);
    data      = prdata;
    apb_error = pslverr;
    @(negedge clk);
    psel    = 1'b0;
    penable = 1'b0;
endtask
