// Clock-gated C-element, two inputs, drive 1
`timescale 1ns/10ps

`celldefine
module dnu_cgcelem2_1 (Y, A, B, CLK);

	output Y;
	input A, B, CLK;
	wire inverse, differ, off;

	// Function

	// Y is driven only while CLK = 0 and A = B. Otherwise the cell leaves it
	// floating, and the net keeps its charge only for the hold time.
	not (inverse, A);
	xor (differ, A, B);
	or (off, CLK, differ);
	bufif0 (Y, inverse, off);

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
