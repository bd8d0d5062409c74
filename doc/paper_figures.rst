=============
Paper figures
=============

The udslice slices are those of the 16x16 radix-4 Booth multiplier of "A 110
GOPS/W 16-bit Multiplier and Reconfigurable PLA Loop in 90-nm CMOS" (IEEE
JSSC, 2006). The paper's figures were measured in a 90 nm process and ours in
SKY130, so most of them are compared here for reference only.

1. Partial-product bits
=======================

The model ``udslice/booth.py`` builds the partial-product matrix of an n x n
array from Table I (Section IV-A). Each of the n/2 rows holds n+1 mux outputs
and its S bit, which gives 136 mux outputs and 8 S bits for n = 16. Full sign
extension repeats each row's top bit up to column 31 (64 bits). The reduced
sign extension of Section IV-B replaces them with the E bits of Table I and
one pre-computed constant (16 bits). The model's counts are compared below
with those of Section IV-B. These counts are the only figures of the paper
used as pass marks, and the model must reproduce them.

============================  =====  =====
Figure                        Paper  Model
============================  =====  =====
Bits, full sign extension       208    208
Bits, reduced sign extension    160    160
Reduction (%)                    23   23.1
============================  =====  =====

The same command sums each matrix and compares it with a x b for every pair
of the 8x8 array, for the 25 pairings of -32768, -1, 0, 1 and 32767 and for
20,000 pairs drawn with numpy seed 1. It exits non-zero if a count differs
from the paper's or a product is wrong. Its output was:

::

   $ .venv/bin/python -m udslice.booth
   partial-product bits, 16 x 16   model  paper
     full sign extension             208    208
     reduced sign extension          160    160
     reduction (%)                  23.1     23

   products                          scheme     tried  wrong
     8 x 8, every pair               full       65536      0
     8 x 8, every pair               reduced    65536      0
     16 x 16, extremes               full          25      0
     16 x 16, extremes               reduced       25      0
     16 x 16, random, numpy seed 1   full       20000      0
     16 x 16, random, numpy seed 1   reduced    20000      0

   udslice.booth: pass
