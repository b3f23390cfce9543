# sealock

CXX      ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra
CORNER   ?= tt

BENCH_SOURCES := benches/src/main.cpp benches/src/measure.cpp benches/src/spice.cpp
BENCH_HEADERS := benches/src/measure.hpp benches/src/spice.hpp

.PHONY: all loop test unit lint signoff clean

all: benches/sealock-bench

benches/sealock-bench: $(BENCH_SOURCES) $(BENCH_HEADERS)
	$(CXX) $(CXXFLAGS) -o $@ $(BENCH_SOURCES)

# Main job: the transistor loop at one corner, printing its figures
loop: benches/sealock-bench
	benches/sealock-bench loop --corner $(CORNER)

build/tests/test_measure: tests/test_measure.cpp benches/src/measure.cpp benches/src/measure.hpp
	mkdir -p build/tests
	$(CXX) $(CXXFLAGS) -Ibenches/src -o $@ tests/test_measure.cpp benches/src/measure.cpp

unit: build/tests/test_measure
	build/tests/test_measure

lint:
	verilator --lint-only -Wall -Wno-UNUSEDSIGNAL rtl/sl_ctrl.sv

# Everything from source, then the whole sign-off, then the open list
test: all unit lint
	signoff run signoff/sealock.toml
	@echo "--- signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build benches/sealock-bench
