Trim register
=============

zq_trim_reg holds PTRIM and GTRIM for the macro. It is a serial shift register with a parallel latch, clocked from the tester or the transceiver's controller, and both words reset to 8. The register is not built yet. Its serial frame is fixed here so that the tester, the trim procedure and the register's testbench read it the same way.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - SCLK
     - input
     - shift clock, 10 MHz at most
   * - SDI
     - input
     - serial data, sampled on the rising edge of SCLK
   * - SLE
     - input
     - latch enable, level sensitive
   * - RSTN
     - input
     - asynchronous reset, active low, loads 8 into both latched words and clears the shift register
   * - SDO
     - output
     - last bit of the shift register, changes on the falling edge of SCLK
   * - PTRIM[3:0], GTRIM[3:0]
     - output
     - latched words to the macro

Frame
-----

A frame is 8 bits, PTRIM first and each word most significant bit first::

    SDI:  P3 P2 P1 P0 G3 G2 G1 G0

After eight rising edges of SCLK the shift register holds the frame, and the latched words follow it while SLE is high. SLE must rise at least 20 ns after the last rising SCLK edge and stay high for at least 20 ns, and SCLK must stay low while SLE is high. Shifting never disturbs the latched words.

For example, the tester that wants PTRIM = 3 and GTRIM = 12 sends ``0011 1100``. A register that loaded PTRIM = 12 and GTRIM = 3 from this frame has its word order swapped, and one that loaded PTRIM = 12 and GTRIM = 3 from ``1100 0011`` has its bit order reversed. The testbench therefore loads unequal words whose bit patterns are not palindromes, such as 3 and 12 and then 1 and 14, and reads them back through SDO.
