`timescale 1ns/10ps
`celldefine
module dor8_1 (Z, A0, A1, A2, A3, A4, A5, A6, A7, CLK);

	output Z;
	input A0, A1, A2, A3, A4, A5, A6, A7, CLK;

	wire any;

	or (any, A0, A1, A2, A3, A4, A5, A6, A7);
	and (Z, CLK, any);

endmodule
`endcelldefine
