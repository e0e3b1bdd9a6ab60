// Complex arithmetic on pairs of reals, for the small-signal response of the ladder
`timescale 1ns / 1ps

package complex_math;

  task automatic multiply(input real a_re, a_im, b_re, b_im, output real re, im);
    re = a_re * b_re - a_im * b_im;
    im = a_re * b_im + a_im * b_re;
  endtask

  task automatic divide(input real a_re, a_im, b_re, b_im, output real re, im);
    real norm;
    norm = b_re * b_re + b_im * b_im;
    re = (a_re * b_re + a_im * b_im) / norm;
    im = (a_im * b_re - a_re * b_im) / norm;
  endtask

endpackage
