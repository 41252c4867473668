/* Local driver of the bus block, mapped onto library cells only */

module local_driver(data, select, local_enable, local_bus);
  input [1:0] data;
  wire [1:0] data;
  input select;
  wire select;
  input local_enable;
  wire local_enable;
  inout local_bus;
  wire local_bus;
  wire _0_;
  wire value;
  vtt_mux2_1 _1_ (
    .A0(data[0]),
    .A1(data[1]),
    .S(select),
    .X(value)
  );
  vtt_inv_1 _2_ (
    .A(local_enable),
    .Y(_0_)
  );
  vtt_ebufn_2 local_driver (
    .A(value),
    .TE_B(_0_),
    .Z(local_bus)
  );
endmodule
