# Rail bench stops at the fast corner

`make rail CORNER=fast` stopped its switching run at 161.4 ns with "Timestep too small", naming the bias core's node `nbias`. The failure came at the edge that steps the acquisition word from 30 to 34, the third boundary crossing of the pattern. Up to that point the run was normal (the cycle means of `vdrv` had moved by at most 0.27 mV), and the held run and the ripple analysis that follow it in the same deck completed.

The cause is not found yet. The dco bench had a similar stop at fast with clipped linear code steps, which tanh-shaped steps cured, and the rail bench's code sources still have 20 ps linear edges ahead of the kit buffers. Smoother edges, and then `method=gear` for this bench, are the next things to try. Until then the rail has no movement or recovery figure at fast.
