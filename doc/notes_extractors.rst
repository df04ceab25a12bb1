Measurement extractors
======================

The extractors turn an ngspice transient record into the static and dynamic
figures of the DAC. Each one reads an ASCII raw file (written after
``set filetype=ascii``) and the schedule file of its testbench, samples the
differential output ``V(OUTP) - V(OUTN)`` at the settled time of every code, and
prints one ``name = value`` line per figure. You run them as::

    tclsh scripts/NAME.tcl RAWFILE SCHEDULEFILE

The code sequences come from ``scripts/sequences.tcl``. Code ``n`` of a sequence
appears at ``first + n * period`` and is sampled ``delay`` later. Time steps
need not be uniform, because every sample is interpolated linearly.

Figures
-------

================= ======================= =============================================
Extractor         Figure                  Meaning
================= ======================= =============================================
superposition     ``error_lsb``           worst superposition error of the 11
                                          combinations of bits 1 to 4
superposition     ``error_outp_lsb``      the same on OUTP alone, with its own gain
linearity         ``dnl_lsb``             largest end-point DNL magnitude
linearity         ``inl_lsb``             largest end-point INL magnitude
linearity         ``dnl_code``            code k of the worst step from k to k+1
linearity         ``inl_code``            code of the worst INL
linearity         ``lsb_mv``              end-point LSB in mV
settling          ``fullscale_ns``        slower of the two full-scale steps
settling          ``carry_ns``            slower of the two major-carry steps
settling          ``carry_glitch_pvs``    largest lobe area of the two carry glitches
settling          ``stepN_ns``            settling time of the step at position N
convert           ``error_lsb``           largest distance from the end-point line
convert           ``ramp_error_lsb``      the same over the ramp alone
convert           ``sine_error_lsb``      the same over the sine alone
convert           ``sfdr_db``             SFDR of the 128 sine samples
sfdr              ``sfdr_db``             SFDR of a coherent tone record, DC left out
sfdr              ``spur_bin``            bin of the largest spur, after folding
sfdr              ``spur_harmonic``       lowest harmonic (2 to 15) that folds into
                                          that bin, 0 for none
================= ======================= =============================================

The SFDR extractor reads a record of one value per clock period, which the
model's testbench writes, rather than a raw file::

    tclsh scripts/sfdr.tcl RECORD

The record has two header lines, ``samples N`` (a power of two) and
``cycles K``, then exactly N lines ``index value`` in order. The spectrum comes
from tcllib's ``math::fourier::dft``, which takes its FFT path for a power of
two. The tone must be the largest bin other than DC, and any other header,
index, value or line count fails the run. Sourced from another script,
``sfdr::measure SAMPLES CYCLES`` returns the same figures as a dict. Its
progress lines go to stderr.

Lines that begin with the extractor's name and a colon report progress and can
be ignored by a parser. Errors go to stderr, and an extractor that meets one
exits with 1 and prints no figure.

Checks on the input
-------------------

The reader accepts only a real transient plot with ``time`` as its first
vector. It fails on a missing header line, an unknown header, a missing or
doubled vector, a value that is not a plain decimal number, a point out of
order, a time that does not increase, and a point count that differs from
``No. Points``. A vector is found as ``v(name)`` or ``name`` in any case.

Every extractor also checks the order of its samples, which catches an
inverted output, a swapped bit order and a record shifted by a period:

* linearity and convert require code 0 to be strictly the lowest ramp sample
  and code 255 strictly the highest. A swapped bit order keeps both ends, so
  linearity reports it as a DNL of about 254 LSB instead of failing.
* superposition requires code 0 lowest and code 240 highest, and each single
  bit within 25 % of its nominal weight.
* settling requires the first hold of code 0 lowest and the hold of code 255
  highest, code 128 between 0.5 and 1.5 LSB above each hold of code 127, and
  each measured step to start moving after its clock edge and to pass its mid
  level within one delay. Each step is measured against the static value of
  its final code, read in the last period of its 6-period hold, and two holds
  of one code that end more than 0.1 LSB apart fail the run, because the
  output has then not reached its static value.

Limits of the measurements
--------------------------

The quantized sine of the convert sequence has an SFDR of 57.4 dB by itself
(largest spur in bin 33), so ``sfdr_db`` from this sequence never exceeds
about 57.4 dB. A test spur near that level placed on the quantized codes adds
to the quantization spur in the same bin, so the 55 dB spur cases of the tests
use the unquantized sine.

The OUTP diagnostic of superposition divides by the signed LSB of OUTP, so it
gives the same magnitude whether OUTP rises or falls with the code. Both
directions are tested.

Reading a 300,000-point record takes most of an extractor's run time. Tcl
converts each 16-digit value exactly, at about 3.5 us a value, so a record of
three vectors (23 MB) takes 5 to 7 s and one of six vectors (44 MB) about 10 s,
depending on the load of the machine.

Tests
-----

You run the tests with::

    tclsh tests/all.tcl

Each ``tests/*.test`` file runs in its own process. The runner prints every
test's result, ends with a line ``N passed, N failed``, and exits with 1 when a
test fails that ``tests/misses.txt`` does not list. A crashed or incomplete
test file counts as a failure. The inputs in ``tests/cases`` are written by
``tclsh tests/make_cases.tcl``, and the test ``rawfile-cases-current`` fails
when they differ from a fresh run of the generator.

Failures met
------------

The first reader matched every line with a capturing regular expression and
took 16.6 s for a 300,000-point record of three vectors (26.6 s with six).
Tcl's regular expressions with capture groups cost about 6 us a line. The
reader now reads 4 MB blocks, checks the characters of each block with one
expression, and converts each value with ``expr double()``, which brought the
same records to 4.7 to 7.0 s and 9.8 to 10.8 s over several runs.

A raw file whose header declared more points than it held was reported as an
unparsed point line, because the final blank line was read where a point was
expected. Blank lines in place of a point line are now skipped, so the end of
the file reports the truncation.

The settling extractor stopped on its first run with an unknown subcommand,
because ``dict getdefault`` exists only from Tcl 8.7. The glitch entry is now
initialised before the steps are measured.

Four reader tests failed on their first run. Three compared numbers in a
format other than the one Tcl prints (``4e-09`` against ``4e-9``, ``30.0``
against ``30``), and the case comparison failed because the generator ignored
its output directory. The three tests now format the values before comparing
them, with the same checks, and the generator takes an optional directory.
