// inv_buf.v  Inverters and buffers for the Yosys mapping check
module inv_buf (
    input  wire a,
    input  wire b,
    input  wire c,
    output wire y,
    output wire z,
    output wire w
);
    assign y = ~a;
    assign z = b;
    assign w = ~(~(~c));
endmodule
