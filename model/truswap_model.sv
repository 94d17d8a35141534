// Z-domain model of the Truswap filter, one sample a phase, with element errors and swapping.
`timescale 1ns / 1ps
module truswap_model #(
  parameter real a1 = 26.66418254584378,  // 2 (C1 + C2) / D
  parameter real a3 = 26.66418254584378,  // 2 (C3 + C2) / D
  parameter real aL = 10.20501495105233,  // 2 L2 / D
  parameter real b = 4.0947383758682845,  // 2 C2 / D
  parameter real G1 = 1.0,
  parameter real G3 = 1.0
) (
  input logic ph1,
  input logic ph2,
  input logic rst,
  input logic bias_en,
  input real iin,
  output real iout
);

  localparam real QUIESCENT = 2.0e-6;
  localparam real OUTPUT_GAIN = 2.0;  // DC gain 0 dB

  // ELEMENT ERRORS
  // Relative gain errors, zero for the nominal filter; a testbench sets them by hierarchy.
  real memory_error [1:3][0:1];    // memory A, B
  real hold_error [1:3][0:1];      // held-sample gain of memory A, B
  real inverter_error [1:3][0:1];  // XIA, XIB
  real pair_error [1:3][0:1];      // continuous parts P, Q
  real switched_error [1:3][0:3];  // XGTA XGTB XAMA XAMB, node 2 XB1A XB1B XC3A XC3B
  real cross_error [1:3][0:1];     // C2 pair XXA, XXB (nodes 1 and 3)
  real gate_residue [1:3][0:3];    // pair gate short of its net at the sample: P ph1, P ph2, Q ph1, Q ph2
  real input_error;
  real output_error;
  bit swap = 1'b1;                 // off: pairs and inverters keep their ph1 roles

  // NODE SAMPLES
  real x1, x2, x3;  // written in the phase that just ended
  real signal;      // demodulated output, without the quiescent current

  function automatic real k(input real error);
    return 1.0 + error;
  endfunction

  function automatic int role(input int q);
    return swap ? q : 0;
  endfunction

  // inverter output over its input sample, XIA the input device in role 0
  function automatic real ratio(input int node, input int r);
    return k(inverter_error[node][r]) / k(inverter_error[node][1 - r]);
  endfunction

  // memory gate A (side 0) or B: written in its own phase, held in the other
  function automatic real gate(input int node, input int side, input real x, input real p, input int q);
    return side == q ? x : k(hold_error[node][side]) * p;
  endfunction

  // track-and-hold net a or b: follows the inverter in its own phase, holds in the other
  function automatic real track(input int node, input int side, input real x, input real p, input int q);
    return side == q ? -ratio(node, role(q)) * x : -ratio(node, role(1 - q)) * p;
  endfunction

  function automatic real inverted(input int node, input real x, input int q);
    return -ratio(node, role(q)) * x;
  endfunction

  // swapped pair's gate at the sample, short of its net by a residue of the step from the net it left
  function automatic real settled(input int node, input int device, input real now, input real left, input int q);
    return swap ? now + gate_residue[node][2 * device + q] * (left - now) : now;
  endfunction

  // DIFFERENCE EQUATIONS
  // Each node's sinks less its source, zero at the present samples; node 3 taken inverted.
  function automatic real node1(input real x1, x2, x3, p1, p2, p3, u, input int q);
    return a1 * (k(memory_error[1][0]) * gate(1, 0, x1, p1, q) + k(memory_error[1][1]) * gate(1, 1, x1, p1, q))
         + G1 * (2.0 * k(pair_error[1][role(q)]) * settled(1, role(q), x1, p2, q) + k(switched_error[1][0]) * track(1, 0, x1, p1, q) + k(switched_error[1][1]) * track(1, 1, x1, p1, q))
         + (2.0 * k(pair_error[1][1 - role(q)]) * settled(1, 1 - role(q), x2, p1, q) + k(switched_error[1][2]) * track(2, 0, x2, p2, q) + k(switched_error[1][3]) * track(2, 1, x2, p2, q))
         + b * (k(cross_error[1][0]) * gate(3, 0, x3, p3, q) + k(cross_error[1][1]) * gate(3, 1, x3, p3, q))
         - k(input_error) * (q == 0 ? u : -u);
  endfunction

  function automatic real node2(input real x1, x2, x3, p1, p2, p3, u, input int q);
    return aL * (k(memory_error[2][0]) * gate(2, 0, x2, p2, q) + k(memory_error[2][1]) * gate(2, 1, x2, p2, q))
         + (2.0 * k(pair_error[2][role(q)]) * settled(2, role(q), inverted(1, x1, q), track(3, 1 - q, x3, p3, q), q) + k(switched_error[2][0]) * gate(1, 0, x1, p1, q) + k(switched_error[2][1]) * gate(1, 1, x1, p1, q))
         + (2.0 * k(pair_error[2][1 - role(q)]) * settled(2, 1 - role(q), inverted(3, x3, q), track(1, 1 - q, x1, p1, q), q) + k(switched_error[2][2]) * gate(3, 0, x3, p3, q) + k(switched_error[2][3]) * gate(3, 1, x3, p3, q));
  endfunction

  function automatic real node3(input real x1, x2, x3, p1, p2, p3, u, input int q);
    return a3 * (k(memory_error[3][0]) * gate(3, 0, x3, p3, q) + k(memory_error[3][1]) * gate(3, 1, x3, p3, q))
         + G3 * (2.0 * k(pair_error[3][role(q)]) * settled(3, role(q), x3, p2, q) + k(switched_error[3][0]) * track(3, 0, x3, p3, q) + k(switched_error[3][1]) * track(3, 1, x3, p3, q))
         + (2.0 * k(pair_error[3][1 - role(q)]) * settled(3, 1 - role(q), x2, p3, q) + k(switched_error[3][2]) * track(2, 0, x2, p2, q) + k(switched_error[3][3]) * track(2, 1, x2, p2, q))
         + b * (k(cross_error[3][0]) * gate(1, 0, x1, p1, q) + k(cross_error[3][1]) * gate(1, 1, x1, p1, q));
  endfunction

  // path M, -(x3 - p3), steered out on ph1 and path P, x3 - p3, on ph2
  function automatic real demodulated(input real x3, p3, input int q);
    real path;
    path = q == 0 ? 2.0 * inverted(3, x3, q) + gate(3, 0, x3, p3, q) + gate(3, 1, x3, p3, q)
                  : 2.0 * x3 + track(3, 0, x3, p3, q) + track(3, 1, x3, p3, q);
    return OUTPUT_GAIN * k(output_error) * G3 * path;
  endfunction

  function automatic real determinant(input real m11, m12, m13, m21, m22, m23, m31, m32, m33);
    return m11 * (m22 * m33 - m23 * m32) - m12 * (m21 * m33 - m23 * m31) + m13 * (m21 * m32 - m22 * m31);
  endfunction

  // PHASE UPDATE
  // The equations are linear in the present samples, so each column of the node matrix
  // is the residual at a unit sample less the residual at zero; Cramer's rule solves it.
  task automatic step(input int q);
    real p1, p2, p3, u;
    real r1, r2, r3;
    real c11, c12, c13, c21, c22, c23, c31, c32, c33;
    real d;
    p1 = x1;
    p2 = x2;
    p3 = x3;
    u = iin;

    r1 = node1(0.0, 0.0, 0.0, p1, p2, p3, u, q);
    r2 = node2(0.0, 0.0, 0.0, p1, p2, p3, u, q);
    r3 = node3(0.0, 0.0, 0.0, p1, p2, p3, u, q);
    c11 = node1(1.0, 0.0, 0.0, p1, p2, p3, u, q) - r1;
    c21 = node2(1.0, 0.0, 0.0, p1, p2, p3, u, q) - r2;
    c31 = node3(1.0, 0.0, 0.0, p1, p2, p3, u, q) - r3;
    c12 = node1(0.0, 1.0, 0.0, p1, p2, p3, u, q) - r1;
    c22 = node2(0.0, 1.0, 0.0, p1, p2, p3, u, q) - r2;
    c32 = node3(0.0, 1.0, 0.0, p1, p2, p3, u, q) - r3;
    c13 = node1(0.0, 0.0, 1.0, p1, p2, p3, u, q) - r1;
    c23 = node2(0.0, 0.0, 1.0, p1, p2, p3, u, q) - r2;
    c33 = node3(0.0, 0.0, 1.0, p1, p2, p3, u, q) - r3;

    d = determinant(c11, c12, c13, c21, c22, c23, c31, c32, c33);
    x1 = determinant(-r1, c12, c13, -r2, c22, c23, -r3, c32, c33) / d;
    x2 = determinant(c11, -r1, c13, c21, -r2, c23, c31, -r3, c33) / d;
    x3 = determinant(c11, c12, -r1, c21, c22, -r2, c31, c32, -r3) / d;
    signal = demodulated(x3, p3, q);
  endtask

  task automatic clear();
    x1 = 0.0;
    x2 = 0.0;
    x3 = 0.0;
    signal = 0.0;
  endtask

  function automatic bit running();
    return rst === 1'b0 && bias_en === 1'b1;
  endfunction

  // SAMPLES AT THE END OF EACH WRITE
  always @(negedge ph1) if (running()) step(0); else clear();
  always @(negedge ph2) if (running()) step(1); else clear();
  always @(rst or bias_en) if (!running()) clear();

  // OUTPUT
  always @* iout = bias_en === 1'b1 ? QUIESCENT + signal : 0.0;

endmodule
