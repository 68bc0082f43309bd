// Bench for the small flip-flop model
`timescale 1ns/1ps
module bench;
	reg D0, D1, S, CLK, RESET_B;
	wire Q;
	integer errors;

	small_mxdfr dut (.Q(Q), .D0(D0), .D1(D1), .S(S), .CLK(CLK), .RESET_B(RESET_B));

	task check(input level, input [8*32-1:0] what);
		begin
			if (Q !== level) begin
				errors = errors + 1;
				$display("bench: %0s: Q is %b, not %b", what, Q, level);
			end else
				$display("bench: %0s: Q is %b", what, Q);
		end
	endtask

	initial begin
		errors = 0;
		{D0, D1, S, CLK, RESET_B} = 5'b00000;
		#5 check(0, "cleared");
		RESET_B = 1;
		D0 = 1;
		#5 CLK = 1;
		#5 check(1, "D0 taken with S low");
		CLK = 0;
		S = 1;
		#5 CLK = 1;
		#5 check(0, "D1 taken with S high");
		CLK = 0;
		D1 = 1;
		#5 check(0, "held between edges");
		CLK = 1;
		#5 check(1, "D1 high taken");
		RESET_B = 0;
		#5 check(0, "cleared with CLK high");
		RESET_B = 1;
		#5 check(0, "held after the release");
		CLK = 0;
		#5 CLK = 1;
		#5 check(1, "taken after the release");
		$display("bench: %0d errors", errors);
		$finish;
	end
endmodule
