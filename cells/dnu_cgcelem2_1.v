// Clock-gated C-element, two inputs, drive 1
`timescale 1ns/10ps

// Clock-gated C-element state
primitive dnu_udp_cgcelem2 (Y, A, B, CLK);
	output Y;
	reg Y;
	input A, B, CLK;

	initial Y = 1'bx;

	table
	//	A B CLK : Y : Y+
		0 0 0 : ? : 1;
		1 1 0 : ? : 0;
		0 1 0 : ? : -;
		1 0 0 : ? : -;
		x 0 0 : 1 : 1;
		0 x 0 : 1 : 1;
		x 1 0 : 0 : 0;
		1 x 0 : 0 : 0;
		? ? 1 : ? : -;
		0 1 x : ? : -;
		1 0 x : ? : -;
		0 0 x : 1 : 1;
		1 1 x : 0 : 0;
		x 0 x : 1 : 1;
		0 x x : 1 : 1;
		x 1 x : 0 : 0;
		1 x x : 0 : 0;
	endtable
endprimitive

`celldefine
module dnu_cgcelem2_1 (Y, A, B, CLK);

	output Y;
	input A, B, CLK;
	wire state;

	// Function

	dnu_udp_cgcelem2 (state, A, B, CLK);
	bufif0 (Y, state, CLK);

	// Timing

	specify
		(posedge A => (Y : A)) = (0.0,0.0);
		(negedge A => (Y : A)) = (0.0,0.0);
		(posedge B => (Y : B)) = (0.0,0.0);
		(negedge B => (Y : B)) = (0.0,0.0);
		(CLK => Y) = (0.0,0.0,0.0,0.0,0.0,0.0);
	endspecify

endmodule
`endcelldefine
