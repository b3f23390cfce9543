# sealock

CXX      ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra
CORNER   ?= tt

# The bench driver: main.cpp dispatches to one source file a bench command
BENCH_SOURCES := $(wildcard benches/src/*.cpp)
BENCH_HEADERS := $(wildcard benches/src/*.hpp)
BENCH_LIB     := $(filter-out benches/src/main.cpp,$(BENCH_SOURCES))
# Unit tests: one binary a tests/test_*.cpp, linked with the driver's library
TESTS         := $(patsubst tests/%.cpp,build/tests/%,$(wildcard tests/test_*.cpp))

# The loop model, linked around sl_ctrl as Verilator builds it into build/verilated
VERILATOR_ROOT ?= $(shell verilator --getenv VERILATOR_ROOT)
VERILATED     := build/verilated
VERILATED_LIB := $(VERILATED)/Vsl_ctrl__ALL.a $(VERILATED)/libverilated.a
MODEL_SOURCES := $(wildcard model/*.cpp)
MODEL_HEADERS := $(wildcard model/*.hpp)
MODEL_FLAGS   := -Ibenches/src -Imodel -isystem $(VERILATED) -isystem $(VERILATOR_ROOT)/include -isystem $(VERILATOR_ROOT)/include/vltstd
LINK          := $(VERILATED_LIB) -pthread

# The driver's library: every bench source but main.cpp, and the model, compiled once
LIBRARY       := build/libsealock.a
LIB_OBJECTS   := $(patsubst %.cpp,build/obj/%.o,$(BENCH_LIB) $(MODEL_SOURCES))

.PHONY: all loop loop-model supply-step logic glitch mismatch align hold div div-reset test unit lint plots model-plots plots-mismatch wires wires-table \
        plot-noise crossings corner-table review-r3 review-r10 review-l1 clean

all: benches/sealock-bench

benches/sealock-bench: benches/src/main.cpp $(LIBRARY)
	$(CXX) $(CXXFLAGS) $(MODEL_FLAGS) -o $@ $< $(LIBRARY) $(LINK)

build/obj/%.o: %.cpp $(BENCH_HEADERS) $(MODEL_HEADERS) $(VERILATED)/stamp
	mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $(MODEL_FLAGS) -c -o $@ $<

$(LIBRARY): $(LIB_OBJECTS)
	rm -f $@
	ar rcs $@ $^

# Verilate sl_ctrl and build its library with Verilator's own makefile
$(VERILATED)/stamp: rtl/sl_ctrl.sv
	rm -rf $(VERILATED)
	mkdir -p $(VERILATED)
	verilator --cc rtl/sl_ctrl.sv --Mdir $(VERILATED) --prefix Vsl_ctrl
	$(MAKE) -C $(VERILATED) -f Vsl_ctrl.mk
	touch $@

build/tests/%: tests/%.cpp tests/check.hpp $(LIBRARY)
	mkdir -p build/tests
	$(CXX) $(CXXFLAGS) $(MODEL_FLAGS) -o $@ $< $(LIBRARY) $(LINK)

# The wire-load table's test compiles its generator's header
build/tests/test_wire_loads: doc/gen/wire_loads.hpp doc/gen/spec_files.hpp

# Main job: the transistor loop at one corner and one N (N x 250 MHz, 16 unless given), printing its figures;
# N = 16 runs in build/bench/CORNER as signoff's loop bench does, another N in build/loop/nN/CORNER
N ?= 16
LOOP_DIR = $(if $(filter 16,$(N)),build/bench/$(CORNER),build/loop/n$(N)/$(CORNER))
loop: benches/sealock-bench
	benches/sealock-bench loop --corner $(CORNER) --param n=$(N) --dir $(LOOP_DIR)

# The transistor loop at N = 16 with the core's supply stepped by STEP_MV (100 ps edge) while locked, outside CI
# (C9): prints whether lock held and, where it broke, the slip, LOL, RETAIN and relock cycles; its cycle trace
# in build/supply-step/CORNER_STEPmv/loop/trace.txt
STEP_MV ?= -20
supply-step: benches/sealock-bench
	benches/sealock-bench loop --corner $(CORNER) --param supply_step_mv=$(STEP_MV) --dir build/supply-step/$(CORNER)_$(STEP_MV)mv

# The loop bench's model part alone against recorded loop bench runs, LOOP_RUNS/<corner> for the five corners
# (each a run folder: step_fit.txt, command.log, loop/trace.txt, loop_ptc/tune.txt); seconds a corner. The replay
# reads no corner header, so none is written into the recorded folders. Logs in build/loop_model/.
LOOP_RUNS ?= build/signoff/sealock/spec/loop
loop-model: benches/sealock-bench
	@mkdir -p build/loop_model; status=0; for c in tt ss_cold ss_hot ff_cold ff_hot; do \
	  SIGNOFF_HEADER=/dev/null benches/sealock-bench loop_model --corner $$c --dir $(LOOP_RUNS)/$$c \
	    > build/loop_model/$$c.log 2>&1 || status=1; \
	  echo "$$c: $$(grep -E '^(settle_err_signed_pct_p20|settle_err_signed_pct_m20|peak_err_signed_pct_p20|peak_err_signed_pct_m20|trace_step_rms_ps|trace_trim_cycles_off) =|failed' build/loop_model/$$c.log | tr '\n' ' ')"; \
	done; exit $$status

# PAUSE and RETAIN at 16 phases at 2.5 and 4.5 GHz, and a 1 us pause, at one corner (R10, L10)
glitch: benches/sealock-bench
	benches/sealock-bench glitch --corner $(CORNER)
# Mismatch benches at one corner: the sampler's time offset and CKOUT's duty over 30 seeds
mismatch: benches/sealock-bench
	benches/sealock-bench sampler_mm --corner $(CORNER)
	benches/sealock-bench buffer_mm --corner $(CORNER)

# Every test binary runs; unit fails when any of them fails
unit: $(TESTS)
	@status=0; for t in $(TESTS); do echo "--- $$t"; $$t || status=1; done; exit $$status

lint:
	verilator --lint-only -Wall -Wno-UNUSEDSIGNAL rtl/sl_ctrl.sv

# The logic bench: sl_ctrl around the loop model, the d_cosim fixture and the reset test in Icarus
logic: benches/sealock-bench
	benches/sealock-bench logic

# Everything from source, then the whole sign-off, then the open list
test: all unit lint
	@bash -c 'signoff run signoff/sealock.toml; status=$$?; \
	  echo "--- CPU time of the sign-off run, its benches included (user and system, the shell then its children):"; \
	  times > build/ci_times.txt; cat build/ci_times.txt; \
	  tail -n 1 build/ci_times.txt | tr "ms" "  " | awk "{ printf \"ci_cpu_min = %.1f\\n\", \$$1 + \$$2 / 60 + \$$3 + \$$4 / 60 }"; \
	  echo "--- CPU minutes of each bench at each corner in the sign-off run, as each bench printed them (cpu_min_bench, else cpu_min):"; \
	  for log in build/signoff/sealock/spec/*/*/command.log; do \
	    run=$${log#build/signoff/sealock/spec/}; run=$${run%/command.log}; \
	    m=$$(grep -E "^cpu_min_bench = " $$log | tail -n 1); [ -n "$$m" ] || m=$$(grep -E "^cpu_min = " $$log | tail -n 1); \
	    echo "$$run $${m:-no cpu_min printed}"; \
	  done; \
	  echo "--- signoff/pending"; cat signoff/pending; exit $$status'

# Alignment at one corner: the sampler's balance, the path skew and the injector's transfer curve
align: benches/sealock-bench
	benches/sealock-bench align --corner $(CORNER)

# The injector's hold range at N = 10, 16 and 18 at every corner, the corners side by side (one ngspice thread
# each); each corner's figures in build/hold/CORNER.log, a corner that fails named at the end and the target failed
HOLD_CORNERS ?= tt ss_cold ss_hot ff_cold ff_hot
hold: benches/sealock-bench
	mkdir -p build/hold
	@bash -c 'for c in $(HOLD_CORNERS); do benches/sealock-bench hold --corner $$c --dir build/hold/$$c > build/hold/$$c.log 2>&1 & done; wait; \
	  failed=0; for c in $(HOLD_CORNERS); do echo "--- $$c"; grep -E "hold_(ps|pct)_|cpu_min|failed" build/hold/$$c.log; \
	    grep -q "^cpu_min = " build/hold/$$c.log || { echo "hold: $$c failed"; failed=1; }; done; exit $$failed'

# Review runs at tt: the injector's phase-transfer curve on both sides (R3), and RETAIN moved at 16 phases of
# CKIN (R10)
review-r3: benches/sealock-bench
	benches/sealock-bench align --corner tt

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

# Pull-in of the tracking filter on the loop model, tt fit typed in from recorded figures. The plot needs
# only the pull-in runs, so the command's status is not checked; its other figures and failures are in
# build/plots/model.out.
model-plots: benches/sealock-bench
	mkdir -p build/plots
	rm -f build/plots/model_pullin.txt
	-SEALOCK_FIT=tests/cases/fit_tt.txt benches/sealock-bench model --corner tt --dir build/plots > build/plots/model.out
	test -s build/plots/model_pullin.txt
	gnuplot doc/plots/model_pullin.gp
# Divider at one corner: counts at N = 10 and 18 at F_LO and F_HI, SYNC reloads, pause, CK to DIV delay
F_LO ?= 1.4e9
F_HI ?= 4.5e9
div: benches/sealock-bench
	benches/sealock-bench div --corner $(CORNER) --param f_lo=$(F_LO) --param f_hi=$(F_HI)

# Divider operating point with RST held and no initial condition on its nets, every corner and N
div-reset: benches/sealock-bench
	mkdir -p build
	for c in tt ss_cold ss_hot ff_cold ff_hot; do \
	  for n in 10 11 12 13 14 15 16 17 18; do \
	    benches/sealock-bench block blk_div_reset --corner $$c --dir build/div-reset/$$c --param nsel=$$n > build/div-reset.out 2>&1 \
	      || { echo "$$c N=$$n: no operating point"; exit 1; }; \
	    grep -q "^div = " build/div-reset.out || { echo "$$c N=$$n: no DIV level"; exit 1; }; \
	    echo "$$c N=$$n: $$(grep '^div = ' build/div-reset.out)"; \
	  done; \
	done
# Per-seed plot of both mismatch benches at tt
plots-mismatch: benches/sealock-bench
	mkdir -p build/plots/mismatch
	benches/sealock-bench sampler_mm --corner tt --dir build/plots/mismatch
	benches/sealock-bench buffer_mm --corner tt --dir build/plots/mismatch
	gnuplot doc/plots/mismatch.gp
# Phase noise by source and the ring's impulse sensitivity at ss_cold (noise bench, about 2 CPU minutes)
plot-noise: benches/sealock-bench
	benches/sealock-bench noise --corner ss_cold --dir build/bench/ss_cold
	gnuplot doc/plots/noise.gp

# The table generator for the datasheet's corner and crossing tables (doc/gen/corner_table.cpp)
build/corner_table: doc/gen/corner_table.cpp doc/gen/spec_files.hpp
	mkdir -p build
	$(CXX) $(CXXFLAGS) -o $@ $<

# The wire-load margin table (doc/gen/wire_loads.cpp, sharing corner_table's readers)
build/wire_loads: doc/gen/wire_loads.cpp doc/gen/wire_loads.hpp doc/gen/spec_files.hpp
	mkdir -p build
	$(CXX) $(CXXFLAGS) -o $@ $<

# A document's markers for a generated table, and the table copied in between them (corners, wire-loads):
# $(call markers,NAME,DOCUMENT) fails unless DOCUMENT has "<!-- NAME begin" and "<!-- NAME end" lines;
# $(call splice,NAME,TABLE,DOCUMENT) puts TABLE's lines between them in place of what was there
markers = { grep -q "^<!-- $(1) begin" $(2) && grep -q "^<!-- $(1) end" $(2) || \
            { echo "$(2) has no <!-- $(1) begin --> and <!-- $(1) end --> markers"; exit 1; }; }
splice  = $(call markers,$(1),$(3)) && awk 'BEGIN { while ((getline line < "$(2)") > 0) table = table line "\n" } \
            /^<!-- $(1) begin/ { print; printf "%s", table; skip = 1; next } /^<!-- $(1) end/ { skip = 0 } !skip' \
            $(3) > build/splice.tmp && mv build/splice.tmp $(3)

# The five-corner table of the last whole sign-off run (make test or signoff run) into doc/corners.md, and into
# README.md and doc/datasheet.md between their corners markers
CORNER_RUN ?= signoff run signoff/sealock.toml at commit $(shell git rev-parse --short HEAD), $(shell date -u +%Y-%m-%d)
corner-table: build/corner_table
	test -s build/signoff/sealock/spec/values.csv
	build/corner_table --all-rows --rows signoff/sealock.toml signoff/sealock.limits.toml "$(CORNER_RUN)" \
	  build/signoff/sealock/spec/values.csv > doc/corners.md
	for f in README.md doc/datasheet.md; do $(call splice,corners,doc/corners.md,$$f) || exit 1; done

# Crossings of the ranges, outside CI: each block's shortest benches (blocks: bias, DACs, ring, injector,
# divider, sampler; supply: the bias filter and the chain's S; glitch: sl_retain) at fast and hot on the low
# supply, and with the passives against the transistors (0.85 at ss, 1.15 at ff, both temperatures). Every
# run's rows, failures and runs with no value included, go into doc/crossings.md with the command and commit.
# The runs go side by side (about 15 ngspice processes at once).
CROSS_BENCHES ?= blocks supply glitch
crossings: benches/sealock-bench build/corner_table
	rm -rf build/crossings
	mkdir -p build/crossings
	for b in $(CROSS_BENCHES); do \
	  signoff sim signoff/sealock.toml $$b --corner ff_hot --at vdd=0.665 --out build/crossings/low_vdd_$$b \
	    > build/crossings/low_vdd_$$b.log 2>&1 & \
	  signoff sim signoff/sealock.toml $$b --corner ss_cold,ss_hot --at rscale=0.85 --at cscale=0.85 \
	    --out build/crossings/ss_passives_$$b > build/crossings/ss_passives_$$b.log 2>&1 & \
	  signoff sim signoff/sealock.toml $$b --corner ff_cold,ff_hot --at rscale=1.15 --at cscale=1.15 \
	    --out build/crossings/ff_passives_$$b > build/crossings/ff_passives_$$b.log 2>&1 & \
	done; wait
	cat build/crossings/*.log > build/crossings/sim.log
	{ echo "# Crossings of the ranges"; echo; \
	  echo "<!-- Generated by make crossings (Makefile) with doc/gen/corner_table.cpp; do not edit. -->"; echo; \
	  echo "Made by \`make crossings\` at commit $$(git rev-parse --short HEAD) on $$(date -u +%Y-%m-%d): \`signoff sim\` of"; \
	  echo "$(CROSS_BENCHES) at ff_hot with vdd 0.665 V, at ss_cold and ss_hot with rscale = cscale = 0.85, and at"; \
	  echo "ff_cold and ff_hot with rscale = cscale = 1.15. Schematic netlists. A column is a case; 'no value' is a"; \
	  echo "row whose bench gave no figure there (its reason is below)."; echo; \
	  build/corner_table --rows signoff/sealock.toml signoff/sealock.limits.toml "make crossings" build/crossings/*/spec/values.csv; \
	  echo; echo "## Rows missed or not measured, as signoff printed them"; echo; \
	  misses="$$(grep -E '^row .*(missed|not measured)' build/crossings/sim.log)"; \
	  if [ -n "$$misses" ]; then echo "$$misses" | sed 's/^/- /'; else echo "- none"; fi; \
	} > doc/crossings.md
	cat doc/crossings.md

clean:
	rm -rf build benches/sealock-bench

# The wire-load study, outside CI (ASAP7 draws no analog layout, so the doubled wire load stands in for it):
# every bench of signoff/sealock.toml at every corner with every local net's wire load cwire at WIRES_LOAD, by
# signoff itself, one run for each bench and corner: signoff sim signoff/sealock.toml BENCH --corner C
# --at cwire=WIRES_LOAD --out build/wires/BENCH/C, its log in build/wires/BENCH/C.log (a bench on which no
# corner bears runs once, with every corner, in build/wires/BENCH/all). One run a bench and corner, so a
# corner that gives no value costs only its own rows there (signoff writes no value of a row that one of its
# corners did not measure). The runs go side by side, the longest benches first, WIRES_JOBS at once (one
# ngspice run each). About 180 CPU minutes. Every row a run did not measure goes into build/wires/no_value.csv
# with signoff's reason, and the table shows it as "no value" at the doubled load; a run that fails, crashes or
# leaves a row not measured is named at the end and fails the target, after the table is written. A row
# missed at the doubled load is a result, not a failure of the target.
# The margin table doc/wire_loads.md (doc/gen/wire_loads.cpp) sets these values beside the normal run's:
# the last whole sign-off's values.csv (make test or .ci/run) or NORMAL_VALUES=path, with NORMAL_RUN naming
# its command and commit; it is copied into doc/datasheet.md between its wire-loads markers, whose absence
# stops the target before any run. `make wires-table` remakes the table alone from build/wires.
WIRES_JOBS    ?= 8
WIRES_LOAD    ?= 0.3e-15
WIRES_CORNERS ?= tt,ss_cold,ss_hot,ff_cold,ff_hot
# Each [[bench]] of signoff/sealock.toml: minutes, name, and 1 where no corner bears on it (no_corners)
WIRES_LIST    := $(shell awk 'function out() { if (n != "") print m + 0, n, c + 0; n = ""; m = 0; c = 0 } \
                   /^\[/ { out(); b = ($$0 == "[[bench]]") } b && $$1 == "name" { gsub(/"/, "", $$3); n = $$3 } \
                   b && $$1 == "minutes" { m = $$3 } b && $$1 == "no_corners" { c = 1 } END { out() }' \
                   signoff/sealock.toml | sort -k1,1nr)
WIRES_BENCHES ?= $(shell echo "$(WIRES_LIST)" | awk '{ for (i = 2; i <= NF; i += 3) print $$i }')
WIRES_SINGLE  := $(shell echo "$(WIRES_LIST)" | awk '{ for (i = 2; i <= NF; i += 3) if ($$(i + 1) == 1) print $$i }')
NORMAL_VALUES ?= build/signoff/sealock/spec/values.csv
NORMAL_RUN    ?= signoff run signoff/sealock.toml, the last whole sign-off in this checkout (make test or .ci/run), \
                 values of $(shell date -u -r $(NORMAL_VALUES) +%Y-%m-%d\ %H:%M 2>/dev/null) UTC, checkout at commit \
                 $(shell git rev-parse --short HEAD) when make wires ran
WIRES_RUN      = make wires at commit $(shell git rev-parse --short HEAD)$(shell git diff --quiet HEAD -- . || echo \
                 " with uncommitted changes"), $(shell date -u +%Y-%m-%d): signoff sim signoff/sealock.toml BENCH \
                 --corner C --at cwire=$(WIRES_LOAD) for each of $(WIRES_BENCHES) at each of $(WIRES_CORNERS), \
                 schematic netlists
wires: benches/sealock-bench build/wire_loads
	@test -s "$(NORMAL_VALUES)" || { echo "wires: no normal run's values at $(NORMAL_VALUES): run make test or" \
	  ".ci/run first, or give NORMAL_VALUES=path (and NORMAL_RUN=\"command, commit\")"; exit 1; }
	@test "$(origin NORMAL_VALUES)" = file -o "$(origin NORMAL_RUN)" != file || { echo "wires: NORMAL_VALUES" \
	  "given without NORMAL_RUN=\"command, commit\" naming the run that wrote it"; exit 1; }
	@test "$(WIRES_JOBS)" -ge 1 || { echo "wires: WIRES_JOBS must be 1 or more"; exit 1; }
	@$(call markers,wire-loads,doc/datasheet.md)
	rm -rf build/wires
	mkdir -p build/wires
	@bash -c 'running=0; \
	  for b in $(WIRES_BENCHES); do \
	    list="$$(echo $(WIRES_CORNERS) | tr , " ")"; case " $(WIRES_SINGLE) " in *" $$b "*) list=all ;; esac; \
	    mkdir -p build/wires/$$b; \
	    for c in $$list; do \
	      while [ $$running -ge $(WIRES_JOBS) ]; do wait -n; running=$$((running - 1)); done; \
	      corner=$$c; [ $$c = all ] && corner=$(WIRES_CORNERS); \
	      echo "wires: $$b at $$c, log in build/wires/$$b/$$c.log"; \
	      { signoff sim signoff/sealock.toml $$b -j 1 --corner $$corner --at cwire=$(WIRES_LOAD) \
	          --out build/wires/$$b/$$c > build/wires/$$b/$$c.log 2>&1; echo $$? > build/wires/$$b/$$c.rc; } & \
	      running=$$((running + 1)); \
	    done; \
	  done; wait'
	$(MAKE) --no-print-directory wires-table

# The margin table alone, from the runs of make wires in build/wires: their values joined in
# build/wires/values.csv, the rows they did not measure in build/wires/no_value.csv (row, corner, signoff's
# reason); the target fails after the table is written if any run failed or left a row not measured
wires-table: build/wire_loads
	@test -d build/wires || { echo "wires-table: no build/wires: run make wires"; exit 1; }
	@test -s "$(NORMAL_VALUES)" || { echo "wires-table: no normal run's values at $(NORMAL_VALUES)"; exit 1; }
	@$(call markers,wire-loads,doc/datasheet.md)
	@bash -c 'shopt -s nullglob; logs=(build/wires/*/*.log); [ $${#logs[@]} -gt 0 ] || { echo "wires-table: no run logs"; exit 1; }; \
	  echo "row,where,value,unit,netlist" > build/wires/values.csv; echo "row,corner,reason" > build/wires/no_value.csv; \
	  failed=""; \
	  for log in "$${logs[@]}"; do \
	    run=$${log%.log}; rc=$$(cat $$run.rc 2>/dev/null || echo none); \
	    echo "--- $$run (exit $$rc)"; grep -E "^row " $$log; \
	    tail -n +2 $$run/spec/values.csv 2>/dev/null >> build/wires/values.csv; \
	    sed -nE "s/^row ([^,]*), not measured: .* at ([a-z_]+) cwire=[^,]*, (.*)$$/\1,\2,\3/p" $$log | \
	      sed -E "s/ \(only: [^)]*\)//; s/; see build\/.*$$//; s|ngspice failed on /[^ ]*/([^/ ]+)//[^ ]*|ngspice failed on run \1|" \
	      >> build/wires/no_value.csv; \
	    why=""; \
	    grep -q "^Not a sign-off" $$log || why="signoff did not finish"; \
	    grep -qE "^row [^,]*, not measured" $$log && why="a row not measured"; \
	    [ "$$rc" = 0 ] || { [ "$$rc" = 1 ] && grep -qE "^row [^,]*, (missed|not measured)" $$log; } || why="$${why:-exit $$rc}"; \
	    [ -z "$$why" ] || { echo "wires: $$run failed ($$why), see $$log"; failed="$$failed $$run"; }; \
	  done; \
	  echo "$$failed" > build/wires/failed.txt'
	build/wire_loads --rows signoff/sealock.toml --no-value build/wires/no_value.csv signoff/sealock.limits.toml \
	  "$(NORMAL_RUN)" $(NORMAL_VALUES) "$(WIRES_RUN)" build/wires/values.csv > build/wires/wire_loads.md
	cp build/wires/wire_loads.md doc/wire_loads.md
	sed -e 1,2d -e 's/^## /### /' doc/wire_loads.md > build/wires/datasheet.md
	$(call splice,wire-loads,build/wires/datasheet.md,doc/datasheet.md)
	@echo "wires: doc/wire_loads.md written and copied into doc/datasheet.md"
	@sed -n '/^## Rows that hold/,/^## Rows that fail at both/p' doc/wire_loads.md
	@failed=$$(cat build/wires/failed.txt); [ -z "$$failed" ] || { echo "wires: failed:$$failed"; exit 1; }
