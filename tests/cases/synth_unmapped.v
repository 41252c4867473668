/* Local driver of the bus block, with its enable gate left unmapped */

module local_driver(data, select, local_enable, ready, local_bus);
  input [1:0] data;
  wire [1:0] data;
  input select;
  wire select;
  input local_enable;
  wire local_enable;
  input ready;
  wire ready;
  inout local_bus;
  wire local_bus;
  wire _0_;
  wire _1_;
  wire value;
  vtt_mux2_1 _2_ (
    .A0(data[0]),
    .A1(data[1]),
    .S(select),
    .X(value)
  );
  \$_AND_  _3_ (
    .A(local_enable),
    .B(ready),
    .Y(_0_)
  );
  vtt_inv_1 _4_ (
    .A(_0_),
    .Y(_1_)
  );
  vtt_ebufn_2 local_driver (
    .A(value),
    .TE_B(_1_),
    .Z(local_bus)
  );
endmodule
