// Four-bit ripple-carry adder of it_fa21 with an it_xx11 propagate and it_inv_1 buffers on the ports.
module core_block (a, b, ci, s, co, p, pn);
  input [3:0] a;
  input [3:0] b;
  input ci;
  output [3:0] s;
  output co;
  output p;
  output pn;

  wire ci_n, c0, c1, c2, c3, c4, c4_n;
  wire [3:0] sum, sum_n;

  // CARRY IN
  it_inv_1 u_ci_0 (.A(ci), .Y(ci_n));
  it_inv_1 u_ci_1 (.A(ci_n), .Y(c0));

  // ADDER
  it_fa21 u_fa_0 (.A(a[0]), .B(b[0]), .CI(c0), .S(sum[0]), .CO(c1));
  it_fa21 u_fa_1 (.A(a[1]), .B(b[1]), .CI(c1), .S(sum[1]), .CO(c2));
  it_fa21 u_fa_2 (.A(a[2]), .B(b[2]), .CI(c2), .S(sum[2]), .CO(c3));
  it_fa21 u_fa_3 (.A(a[3]), .B(b[3]), .CI(c3), .S(sum[3]), .CO(c4));

  // PROPAGATE OF BIT 3
  it_xx11 u_p (.A(a[3]), .B(b[3]), .X(p), .XN(pn));

  // OUTPUT BUFFERS
  it_inv_1 u_s0_0 (.A(sum[0]), .Y(sum_n[0]));
  it_inv_1 u_s0_1 (.A(sum_n[0]), .Y(s[0]));
  it_inv_1 u_s1_0 (.A(sum[1]), .Y(sum_n[1]));
  it_inv_1 u_s1_1 (.A(sum_n[1]), .Y(s[1]));
  it_inv_1 u_s2_0 (.A(sum[2]), .Y(sum_n[2]));
  it_inv_1 u_s2_1 (.A(sum_n[2]), .Y(s[2]));
  it_inv_1 u_s3_0 (.A(sum[3]), .Y(sum_n[3]));
  it_inv_1 u_s3_1 (.A(sum_n[3]), .Y(s[3]));
  it_inv_1 u_co_0 (.A(c4), .Y(c4_n));
  it_inv_1 u_co_1 (.A(c4_n), .Y(co));
endmodule
