// DNU-recoverable latch, transparent while CLK = 1, drive 1
`timescale 1ns/10ps

// latch state
primitive dnu_udp_dlhq (Q, D, CLK);
	output Q;
	reg Q;
	input D, CLK;

	initial Q = 1'bx;

	table
	//	D CLK : Q : Q+
		0 1   : ? : 0;
		1 1   : ? : 1;
		? 0   : ? : -;
		0 x   : 0 : 0;
		1 x   : 1 : 1;
	endtable
endprimitive

`celldefine
module dnu_dlhq_1 (Q, D, CLK);

	output Q;
	input D, CLK;

	// Function

	dnu_udp_dlhq (Q, D, CLK);

	// Timing

	specify
		(D => Q) = (0.0,0.0);
		(posedge CLK => (Q : D)) = (0.0,0.0);
	endspecify

endmodule
`endcelldefine
