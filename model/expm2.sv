// exact step of a two-state linear system
`timescale 1ns/1fs
package expm2_pkg;

  // dx/dt = A x + b u, u held over a step h:
  //   x(t+h) = P x(t) + g u,  P = exp(A h),  g = integral over 0..h of exp(A s) b ds
  // Taylor series of phi1(M) = sum M^k/(k+1)! on a step scaled to |A| hs <= 1/2, then squaring:
  //   P(2s) = P(s)^2,  g(2s) = P(s) g(s) + g(s)
  task automatic expm2(input real a11, input real a12, input real a21, input real a22,
                       input real b1, input real b2, input real h,
                       output real p11, output real p12, output real p21, output real p22,
                       output real g1, output real g2);
    real norm, hs, m11, m12, m21, m22, e11, e12, e21, e22, n11, n12, n21, n22, q1, q2;
    int squarings, k;
    // scaling: 12 terms leave 0.5^13/14! (1e-15)
    norm = ((a11 < 0 ? -a11 : a11) + (a12 < 0 ? -a12 : a12));
    if ((a21 < 0 ? -a21 : a21) + (a22 < 0 ? -a22 : a22) > norm)
      norm = (a21 < 0 ? -a21 : a21) + (a22 < 0 ? -a22 : a22);
    hs = h;
    squarings = 0;
    while (norm * hs > 0.5) begin
      hs = hs / 2.0;
      squarings = squarings + 1;
    end
    m11 = a11 * hs; m12 = a12 * hs; m21 = a21 * hs; m22 = a22 * hs;
    // phi1 by Horner: E = I + M E / (k+1), k = 12 .. 1
    e11 = 1.0; e12 = 0.0; e21 = 0.0; e22 = 1.0;
    for (k = 12; k >= 1; k = k - 1) begin
      n11 = 1.0 + (m11 * e11 + m12 * e21) / (k + 1);
      n12 =       (m11 * e12 + m12 * e22) / (k + 1);
      n21 =       (m21 * e11 + m22 * e21) / (k + 1);
      n22 = 1.0 + (m21 * e12 + m22 * e22) / (k + 1);
      e11 = n11; e12 = n12; e21 = n21; e22 = n22;
    end
    // P = I + M E, g = hs E b
    p11 = 1.0 + m11 * e11 + m12 * e21;
    p12 =       m11 * e12 + m12 * e22;
    p21 =       m21 * e11 + m22 * e21;
    p22 = 1.0 + m21 * e12 + m22 * e22;
    g1 = hs * (e11 * b1 + e12 * b2);
    g2 = hs * (e21 * b1 + e22 * b2);
    // squaring back to h
    for (k = 0; k < squarings; k = k + 1) begin
      q1 = p11 * g1 + p12 * g2 + g1;
      q2 = p21 * g1 + p22 * g2 + g2;
      n11 = p11 * p11 + p12 * p21;
      n12 = p11 * p12 + p12 * p22;
      n21 = p21 * p11 + p22 * p21;
      n22 = p21 * p12 + p22 * p22;
      p11 = n11; p12 = n12; p21 = n21; p22 = n22;
      g1 = q1; g2 = q2;
    end
  endtask

endpackage
