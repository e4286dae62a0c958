# Flow: thread count from nproc

The flow bench is the last bench to end in CI. signoff starts its jobs in the order of the locked rows, so the flow starts about 15 minutes into the run, and in the release check of ea31407 it routed alone on its 4 OpenROAD threads for the last 20 minutes, with four cores idle. The bench was changed in revision 9e6ed14 to give OpenROAD a thread a core, up to eight, taking the count from `nproc`.

In the CI run of 9e6ed14 the flow's detailed routing ran as `openroad -threads 1`. signoff gives each job OMP_NUM_THREADS=1 (the routing process's environment showed it, with an affinity mask of all eight cores), and GNU `nproc` returns OMP_NUM_THREADS where it is set. On one thread the routing would have taken about 100 minutes, so the run was stopped 44 minutes in, after every other bench had ended.

The bench now gives OpenROAD a fixed 8 threads, and its comment says not to take the count from `nproc`. Alone on the machine (`signoff sim signoff/seaglass_rx.toml flow` on revision 73e8ffc with FLOW_THREADS=8) the flow took 1,511 s and 116.89 CPU minutes, detailed routing 893 s and 99.0 CPU minutes against 1,281 s and 80.1 on 4 threads, with the same slack at both corners (-16.3495 and -6.7238 ns), no routing violation and about 12 GB at its peak. Inside a whole CI run at 8 threads it has not been run.
