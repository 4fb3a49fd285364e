# Divider phase at a fast relock

In a cycles run at typical, one of the two runs jumped by about 60 MHz two cycles after the logic left reset, while the other, started 80 ps later, stayed within a megahertz of 3.2 GHz. Its phase then slipped a whole DCO cycle every two reference cycles.

The divide-by-32 starts from wherever its reset release falls, so the divider edge sat a few nanoseconds from the reference edge and the TDC read two or three steps. H2 acts again on a code of two or more in the gears and in tracking, and its proportional term of four words a step moved the DCO by tens of megahertz. A real fast relock keeps the divider running in step with the loop; the bench had not.

The divider's reset now has its own release time in the loop deck. The loop bench measures the divider edge against the reference edge in its two preset runs and moves the release by whole periods of the divide-by-4 clock (1.25 ns), so that the divider edge lands within about 0.6 ns of the reference edge and the TDC reads zero or one step when the logic leaves reset.
