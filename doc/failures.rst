Design failures
===============

Each failure met while bringing the loop up, with its cause and the fix taken.

Logic and co-simulation
-----------------------

- **ngspice hung at the first change of the fine word.** Cause: ngspice's Icarus link passes at most
  32 bits per port, and the wrapper had a 63-bit ``fine`` port. Fix: the wrapper splits the word into
  ``fine_high[62:32]`` and ``fine_low[31:0]``; the deck's bit list is unchanged.
- **A wrong logic file name gave a run with no logic and exit code 0.** Cause: d_cosim only warns when it
  cannot open the compiled logic. Fix: the loop bench fails on that warning and on port-count mismatches
  in the ngspice log.
