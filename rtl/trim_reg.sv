// -----------------------------------------------------------------------------
// trim_reg.sv    Trim code register for the notch trim pins
// -----------------------------------------------------------------------------

module trim_reg (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic [4:0] data,
    output logic [4:0] trim
);

    localparam logic [4:0] NOMINAL_CODE = 5'd12;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            trim <= NOMINAL_CODE;
        else if (load)
            trim <= data;
    end

endmodule
