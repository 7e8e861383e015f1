PYTHON ?= python3
export PYTHONDONTWRITEBYTECODE = 1

CELLS := $(wildcard cells/*.sp)

.PHONY: all build test pytest signoff loop vco model noise dac detector-jitter wire2 crossings crossings-lane qgen qgen-hold qgen-mismatch qgen-range qgen-transistor-cal clean

all: build

build: build/kit/asap7_cells.sp

build/kit/asap7_cells.sp: tools/kitcells.py
	$(PYTHON) tools/kitcells.py $@

# TESTS
test: build pytest signoff

pytest: build
	$(PYTHON) -m pytest -q tests

signoff: build
	@echo "open items (signoff/pending):"
	@grep -v '^#' signoff/pending
	signoff run signoff/cavquad.toml

# BENCHES BY HAND
loop: build
	$(PYTHON) benches/loop.py --corner $(or $(CORNER),tt)

vco: build
	$(PYTHON) benches/vco.py --corner $(or $(CORNER),tt)

model: build
	$(PYTHON) benches/model.py --corner $(or $(CORNER),tt)

noise: build
	$(PYTHON) benches/noise.py --corner $(or $(CORNER),ss)

dac: build
	$(PYTHON) benches/dac.py --corner $(or $(CORNER),tt)

# DETECTOR JITTER FOR THE MODEL
# The noise bench at every corner, then the table that the model bench reads.
detector-jitter: build
	@mkdir -p build/runs/noise
	@for corner in tt ss ff; do \
	  $(PYTHON) benches/noise.py --corner $$corner --dir $(CURDIR)/build/runs/noise/$$corner > build/runs/noise/$$corner.log || exit 1; done
	$(PYTHON) tools/detector_jitter.py "make detector-jitter" tt=build/runs/noise/tt.log ss=build/runs/noise/ss.log ff=build/runs/noise/ff.log

qgen: build
	$(PYTHON) benches/qgen.py --corner $(or $(CORNER),tt) --duty $(or $(DUTY),50) --data $(or $(DATA),prbs7)

# FROZEN CODES: CALIBRATION AT THE CORNER, THEN THE LANE AT THE ENDS OF TEMPERATURE AND SUPPLY
qgen-hold: build
	$(PYTHON) benches/qgen_hold.py --corner $(or $(CORNER),tt)

qgen-mismatch: build
	$(PYTHON) benches/qgen_mismatch.py --corner tt

# QUADRATURE CALIBRATION ON TRANSISTORS
# cavquad_qcal in d_cosim around the whole lane, one calibration from reset to done (47 CPU-minutes at tt).
qgen-transistor-cal: build
	$(PYTHON) benches/qcal_transistor.py --corner $(or $(CORNER),tt) --duty $(or $(DUTY),50)

# QUADRATURE GENERATOR AT N = 13 AND 19
# Every corner and both ends of N, at 50% input duty. A point that fails is logged and the sweep goes on.
qgen-range: build
	@mkdir -p build/qgen_range
	@for corner in tt ss ff; do for ratio in 13 19; do \
	  $(PYTHON) benches/qgen.py --corner $$corner --duty 50 --modulus $$ratio \
	    --dir $(CURDIR)/build/qgen_range/n$${ratio}_$$corner > build/qgen_range/n$${ratio}_$$corner.out 2>&1; \
	  echo "N = $$ratio, $$corner: exit $$?"; done; done

# DOUBLED WIRE LOADS
# The oscillator, model, loop, balance and quadrature benches at every corner with every wire load doubled, then the margin table
# against a whole signoff run at wire = 1 (WIRE1, its values.csv). A row that misses at wire = 2 must still
# reach the table, so the sweep's exit status is not taken; a sweep with no values.csv fails the table.
WIRE1 ?= build/signoff/cavquad/spec/values.csv
wire2: build
	-signoff sim signoff/cavquad.toml loop qgen_mismatch balance vco model qgen --at wire=2 -j $(or $(JOBS),8) --out build/wire2
	$(PYTHON) tools/wire_loads.py "signoff run, $(WIRE1)" $(WIRE1) "make wire2" build/wire2/spec/values.csv

# CROSSINGS OF THE SPECIFICATION'S RANGES
# The shortest bench of each analog block that has one in signoff run, once at each crossing, the four
# cases side by side. A case whose runs fail is logged and the table is still written from the others.
CROSSING_BENCHES = vco divider model balance
crossings: build
	@mkdir -p build/crossings
	@signoff sim signoff/cavquad.toml $(CROSSING_BENCHES) --corner ss --at temp=-40 --at vdd=0.665 -j 2 --out build/crossings/ss_cold > build/crossings/ss_cold.log 2>&1 & \
	signoff sim signoff/cavquad.toml $(CROSSING_BENCHES) --corner ff --at temp=125 --at vdd=0.665 -j 2 --out build/crossings/ff_hot > build/crossings/ff_hot.log 2>&1 & \
	signoff sim signoff/cavquad.toml $(CROSSING_BENCHES) --corner ff --at rscale=1.2 --at cscale=1.2 -j 2 --out build/crossings/ff_rc_high > build/crossings/ff_rc_high.log 2>&1 & \
	signoff sim signoff/cavquad.toml $(CROSSING_BENCHES) --corner ss --at rscale=0.8 --at cscale=0.8 -j 2 --out build/crossings/ss_rc_low > build/crossings/ss_rc_low.log 2>&1 & \
	wait
	$(PYTHON) tools/crossings.py "commit $$(git rev-parse --short HEAD)" "ss devices, -40 C, 0.665 V" build/crossings/ss_cold/spec/values.csv build/crossings/ss_cold.log \
	  "ff devices, 125 C, 0.665 V" build/crossings/ff_hot/spec/values.csv build/crossings/ff_hot.log \
	  "ff devices, rscale and cscale 1.2" build/crossings/ff_rc_high/spec/values.csv build/crossings/ff_rc_high.log \
	  "ss devices, rscale and cscale 0.8" build/crossings/ss_rc_low/spec/values.csv build/crossings/ss_rc_low.log

crossings-lane: build
	@mkdir -p build/crossings_lane
	@signoff sim signoff/cavquad.toml qgen --corner ss --at temp=-40 --at vdd=0.665 --at duty_in=50 --at data_toggle=0 --out build/crossings_lane/ss_cold > build/crossings_lane/ss_cold.log 2>&1 & \
	signoff sim signoff/cavquad.toml qgen --corner ff --at temp=125 --at vdd=0.665 --at duty_in=50 --at data_toggle=0 --out build/crossings_lane/ff_hot > build/crossings_lane/ff_hot.log 2>&1 & \
	signoff sim signoff/cavquad.toml qgen --corner ff --at rscale=1.2 --at cscale=1.2 --at duty_in=50 --at data_toggle=0 --out build/crossings_lane/ff_rc_high > build/crossings_lane/ff_rc_high.log 2>&1 & \
	signoff sim signoff/cavquad.toml qgen --corner ss --at rscale=0.8 --at cscale=0.8 --at duty_in=50 --at data_toggle=0 --out build/crossings_lane/ss_rc_low > build/crossings_lane/ss_rc_low.log 2>&1 & \
	wait
	$(PYTHON) tools/crossings_lane.py "commit $$(git rev-parse --short HEAD)" \
	  "ss devices, -40 C, 0.665 V" build/crossings_lane/ss_cold "ff devices, 125 C, 0.665 V" build/crossings_lane/ff_hot \
	  "ff devices, rscale and cscale 1.2" build/crossings_lane/ff_rc_high "ss devices, rscale and cscale 0.8" build/crossings_lane/ss_rc_low

clean:
	rm -rf build
