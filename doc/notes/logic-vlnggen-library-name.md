# vlnggen output name for SystemVerilog sources

The first `make cosim` found no library under the expected name, yet ngspice exited with status 0.

vlnggen names its library and work folder after the first source that ends in `.v`. With only `.sv` sources it falls back to an empty name and writes a hidden file called `.so` in the folder it runs in. It also ends with `quit` whatever Verilator reports, so its exit status says nothing.

mk/cosim.mk runs vlnggen in a fresh build/cosim/work folder, checks that `.so` exists, prints the tail of the log when it doesn't, and renames it to build/cosim/sar10_ctrl_cosim.so.
