# sealock

CXX      ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra
CORNER   ?= tt

# The bench driver: main.cpp dispatches to one source file a bench command
BENCH_SOURCES := $(wildcard benches/src/*.cpp)
BENCH_HEADERS := $(wildcard benches/src/*.hpp)
BENCH_LIB     := $(filter-out benches/src/main.cpp,$(BENCH_SOURCES))
# Unit tests: one binary a tests/test_*.cpp, linked with the driver's sources
TESTS         := $(patsubst tests/%.cpp,build/tests/%,$(wildcard tests/test_*.cpp))
# The model's sources, linked into the driver and the tests
MODEL_SOURCES := $(wildcard model/*.cpp)
MODEL_HEADERS := $(wildcard model/*.hpp)
MODEL_FLAGS   := -Ibenches/src -Imodel

.PHONY: all loop test unit lint plots plot-noise review-r3 review-r10 review-l1 clean

all: benches/sealock-bench

benches/sealock-bench: $(BENCH_SOURCES) $(BENCH_HEADERS) $(MODEL_SOURCES) $(MODEL_HEADERS)
	$(CXX) $(CXXFLAGS) $(MODEL_FLAGS) -o $@ $(BENCH_SOURCES) $(MODEL_SOURCES)

# Main job: the transistor loop at one corner, printing its figures
loop: benches/sealock-bench
	benches/sealock-bench loop --corner $(CORNER)

build/tests/%: tests/%.cpp $(BENCH_LIB) $(BENCH_HEADERS) $(MODEL_SOURCES) $(MODEL_HEADERS)
	mkdir -p build/tests
	$(CXX) $(CXXFLAGS) $(MODEL_FLAGS) -o $@ $< $(BENCH_LIB) $(MODEL_SOURCES)

# Every test binary runs; unit fails when any of them fails
unit: $(TESTS)
	@status=0; for t in $(TESTS); do echo "--- $$t"; $$t || status=1; done; exit $$status

lint:
	verilator --lint-only -Wall -Wno-UNUSEDSIGNAL rtl/sl_ctrl.sv

# Everything from source, then the whole sign-off, then the open list
test: all unit lint
	signoff run signoff/sealock.toml
	@echo "--- signoff/pending"
	@cat signoff/pending

# Review runs at tt: the injector's phase-transfer curve (R3), and RETAIN moved at 16 phases of CKIN (R10)
review-r3: benches/sealock-bench
	benches/sealock-bench block blk_inj_ptc --corner tt --param band=10 --param trim=48 --param imin=100u

review-r10: benches/sealock-bench
	mkdir -p build
	for f in 2.5g 4g 4.5g; do \
	  for p in 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15; do \
	    echo "fck $$f phase $$p"; \
	    benches/sealock-bench block blk_retain --corner tt --param fck=$$f --param phase=$$p > build/r10.out || exit 1; \
	    grep -E "runt_pulses|duty_pct" build/r10.out || exit 1; \
	  done; \
	done

# Trim kick at tt (L1): the ring's phase kick of trim steps 55/56, 63/64 and 127/128 both ways, band 10
review-l1: benches/sealock-bench
	mkdir -p build
	for step in 55:56 56:55 63:64 64:63 127:128 128:127; do \
	  a=$${step%:*}; b=$${step#*:}; \
	  benches/sealock-bench block blk_trim_kick --corner tt --param band=10 --param codea=$$a --param codeb=$$b \
	    --param tstep=2n --param tstop=7n --param tmax=1p > build/l1.out || exit 1; \
	  grep -q "same_edges = 1" build/l1.out || { echo "trim $$a to $$b: edges not paired"; exit 1; }; \
	  echo "trim $$a to $$b: $$(grep kick_ps build/l1.out)"; \
	done

# Datasheet plots (PNG, committed with these generators): tuning curves, and the lock transient of the
# last `make loop` at tt
plots: benches/sealock-bench
	mkdir -p build/plots
	benches/sealock-bench tuning --corner tt --dir build/plots
	gnuplot doc/plots/tuning.gp
	gnuplot doc/plots/lock.gp

# Phase noise by source and the ring's impulse sensitivity at ss_cold (noise bench, about 2 CPU minutes)
plot-noise: benches/sealock-bench
	benches/sealock-bench noise --corner ss_cold --dir build/bench/ss_cold
	gnuplot doc/plots/noise.gp

clean:
	rm -rf build benches/sealock-bench
