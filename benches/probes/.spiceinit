* ---------------------------------------------------------------------------
* .spiceinit  one thread for every probe run
* ---------------------------------------------------------------------------

set num_threads=1
