PYTHON ?= python3
export PYTHONDONTWRITEBYTECODE = 1

CELLS := $(wildcard cells/*.sp)

.PHONY: all build test pytest signoff loop loop-transistor vco model noise detector-jitter wire2 qgen qgen-mismatch qgen-range clean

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

# CLOSED LOOP WITH THE TRANSISTOR RUN OF THE WHOLE IP
loop-transistor: build
	CAVQUAD_TRANSISTOR_RUN=1 $(PYTHON) benches/loop.py --corner $(or $(CORNER),tt) --dir $(CURDIR)/build/loop_transistor/$(or $(CORNER),tt)

vco: build
	$(PYTHON) benches/vco.py --corner $(or $(CORNER),tt)

model: build
	$(PYTHON) benches/model.py --corner $(or $(CORNER),tt)

noise: build
	$(PYTHON) benches/noise.py --corner $(or $(CORNER),ss)

# DETECTOR JITTER FOR THE MODEL
# The noise bench at every corner, then the table that the model bench reads.
detector-jitter: build
	@mkdir -p build/runs/noise
	@for corner in tt ss ff; do \
	  $(PYTHON) benches/noise.py --corner $$corner --dir $(CURDIR)/build/runs/noise/$$corner > build/runs/noise/$$corner.log || exit 1; done
	$(PYTHON) tools/detector_jitter.py "make detector-jitter" tt=build/runs/noise/tt.log ss=build/runs/noise/ss.log ff=build/runs/noise/ff.log

qgen: build
	$(PYTHON) benches/qgen.py --corner $(or $(CORNER),tt) --duty $(or $(DUTY),50)

qgen-mismatch: build
	$(PYTHON) benches/qgen_mismatch.py --corner tt

# QUADRATURE GENERATOR AT N = 13 AND 19
# Every corner and both ends of N, at 50% input duty. A point that fails is logged and the sweep goes on.
qgen-range: build
	@mkdir -p build/qgen_range
	@for corner in tt ss ff; do for ratio in 13 19; do \
	  $(PYTHON) benches/qgen.py --corner $$corner --duty 50 --modulus $$ratio \
	    --dir $(CURDIR)/build/qgen_range/n$${ratio}_$$corner > build/qgen_range/n$${ratio}_$$corner.out 2>&1; \
	  echo "N = $$ratio, $$corner: exit $$?"; done; done

wire2: build
	signoff sim signoff/cavquad.toml loop --at wire=2

clean:
	rm -rf build
