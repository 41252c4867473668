// Techmap of the generic mux and inverter cells onto the library
module \$_MUX_ (input A, input B, input S, output Y);
    vtt_mux2_1 _TECHMAP_REPLACE_ (.A0(A), .A1(B), .S(S), .X(Y));
endmodule

module \$_MUX4_ (input A, input B, input C, input D, input S, input T, output Y);
    wire low, high;
    vtt_mux2_1 low_pair (.A0(A), .A1(B), .S(S), .X(low));
    vtt_mux2_1 high_pair (.A0(C), .A1(D), .S(S), .X(high));
    vtt_mux2_1 _TECHMAP_REPLACE_ (.A0(low), .A1(high), .S(T), .X(Y));
endmodule

module \$_NOT_ (input A, output Y);
    vtt_inv_1 _TECHMAP_REPLACE_ (.A(A), .Y(Y));
endmodule
