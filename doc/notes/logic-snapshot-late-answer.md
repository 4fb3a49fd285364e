# Snapshot answer older than its request

The first snapshot handshake toggled its request only when none was outstanding, and otherwise waited for the outstanding one. In the crossing testbench's `snapshot_late_answer` case, with the reference-side clock between 100 and 220 ns a period and a 16-cycle timeout, three of the sixteen periods returned a counter value captured before the second request was made (for example 10 for a request at 11, at 140 ns).

The first request had timed out, its answer was captured just before the second request, and the acknowledgement arrived just after it. The second request took that answer as its own.

An outstanding request is now drained first: the handshake waits for its acknowledgement, then toggles a new request and waits for that one, all within the same timeout. The case passes at all sixteen periods. A CODES read that finds an old request outstanding can therefore time out once more, which STALE reports.
