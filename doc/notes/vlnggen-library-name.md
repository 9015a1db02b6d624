# vlnggen library name

`ngspice vlnggen` built the resonator but wrote the library as a hidden file `.so`. The script
names its output after the first argument that ends in `.v`, and the sources end in `.sv`. The
`cosim` target now writes a two-line `resonator_cosim.v` that includes the sources, passes `-sv`
to Verilator and gets `build/cosim/resonator_cosim.so`. vlnggen exits 0 even when Verilator fails,
so the target also checks that the library exists.
