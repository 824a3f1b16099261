.. --------------------------------------------------------------------------
.. design_notes.rst  design failures met and how they were mended
.. --------------------------------------------------------------------------

=====================
kaptrim design notes
=====================

Each note gives a failure met while the channel was built, its cause and
its fix.

1 Sensor arms with ddt() stall the solver
=========================================

The first channel bench modelled each sensor arm as a B source with
I = ddt(C(t)·V). The transient run stopped within the first nanosecond with
"timestep too small" on the plate node, with and without an operating point.
The same bench with plain capacitors ran. ngspice's ddt() in a B source
gives the solver no capacitive stamp, so the plate driver's edge meets a
branch whose current depends on a numerical derivative alone.

Each arm is now a fixed capacitor with its change dC(t) in charge form,
I = dC·dV/dt + V·d(dC)/dt. The two products take dV/dt from the current of
an isolated 1 pF replica driven by a unity VCVS, and d(dC)/dt from the
current of a 1 nF capacitor on the signal node, so the B source is
algebraic.

2 Baselines on the LSB grid
===========================

The baselines -1.8, -0.6 and +1.8 pF are exact multiples of the 40 fF unit,
so a trial can see a charge of exactly zero. The trim testbench's first
channel stand-in read an exact zero as negative and ended +1.8 pF at code 44
with a residual of exactly one LSB, outside [0, 1 LSB). The stand-in now
reads an exact zero with the baseline's sign. On transistors the code at
these baselines is set by the comparator's offset, and either outcome lies
within the residual row's +-60 fF.

3 Comparisons in ngspice control blocks
=======================================

In a .control block, ``let x = a > b`` is read as an output redirection, and
a run wrote two stray files instead of comparing. The decks use ``gt`` and
``lt``.

4 Reset test at gate level
==========================

The trim logic's reset test checks every output 1 ps after RST_N falls,
which the zero-delay RTL meets. With cell delays the outputs become known
one or two cells later, because the clear passes through the ``run``
register. A reset test on the routed netlist must check a few ns after
RST_N falls.
