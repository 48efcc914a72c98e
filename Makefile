# lenvern
CORNER ?= tt
CONFIG := signoff/lenvern.toml
PYTHON ?= python3

.PHONY: setup loop loop-crossings crossings duty fine-bench power settling supply switching model tables tables-check logic-sweep test unit rtl-test signoff clean

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

# closed loop on transistors at one corner, from the preset twelve fine steps above the lock
loop:
	signoff sim bench/studies.toml loop --corner $(CORNER)

# closed loop from reset at ss, 1.71 V, -40 C and ff, 1.71 V, 125 C, outside CI; two runs at once
loop-crossings:
	signoff sim bench/crossings.toml loop --corner ss_cold,ff_hot_low -j 2

# line benches at the crossings of the corners, outside CI; three runs at once
crossings:
	signoff sim bench/crossings.toml coarse fine linereg -j 3

# high time of DQS, clk_wr and the nodes before them at fixed lock codes, at tt, ss and ff and
# at ss, 1.71 V, -40 C and ff, 1.71 V, 125 C, outside CI; three runs at once
duty:
	signoff sim bench/studies.toml duty --corner tt,ss,ff -j 3 --out build/duty
	signoff sim bench/crossings.toml duty --corner ss_cold,ff_hot_low -j 2 --out build/duty-crossings

# fine bench at tt; MC=1 runs the specification's fixed-seed mismatch samples, three at once,
# and sums them up: monotonic samples, DNL range and step spread. A missed row makes signoff
# exit non-zero; the summary is printed all the same and the target keeps that status.
MC ?= 0
fine-bench:
ifeq ($(MC),1)
	signoff sim $(CONFIG) fine --corner tt -j 3 --out build/fine-mc; status=$$?; \
	$(PYTHON) bench/lines.py mc build/fine-mc/spec/fine || exit 1; exit $$status
else
	signoff sim $(CONFIG) fine --corner tt --samples 0
endif

# power by block in lock at tt, outside CI
power:
	signoff sim bench/studies.toml power --corner tt

# linereg's rails from power-up at the slow and fast R.C corners, cold and hot, outside CI
settling:
	signoff sim bench/settling.toml settling -j 2

# the core at the tt lock code with 10 MHz supply ripple, with linereg and with the lines on vdd, outside CI
supply:
	signoff sim bench/studies.toml supply --corner tt

# code switching at fixed codes at tt, ss and ff, outside CI; one corner at a time, three runs at once
switching:
	for corner in tt ss ff; do signoff sim bench/studies.toml switching --corner $$corner || exit 1; done

# real-number model bench at each corner
model:
	for corner in tt ss ff; do signoff sim $(CONFIG) model --corner $$corner || exit 1; done

# model tables of each corner, from the model bench's decks, into tests/cases
tables:
	for corner in tt ss ff; do \
	  signoff sim $(CONFIG) model --corner $$corner && \
	  cp build/signoff/lenvern.sim.model/spec/model/$$corner/tables.txt tests/cases/tables_$$corner.txt || exit 1; \
	done

# monitor readings with the loop's balance swept across one step, tt tables, outside CI
logic-sweep:
	mkdir -p build
	iverilog -g2012 -s logic_bench -o build/logic_sweep.vvp tb/logic_bench.sv rtl/lenvern_logic.sv model/*.sv
	vvp -n build/logic_sweep.vvp +corner=tt +sweep +cases=tests/cases

unit:
	$(PYTHON) -m pytest -q tests

rtl-test:
	sh tests/test_rtl.sh

# One job more than cores. Signoff starts the benches in the order of the specification's rows,
# and on eight cores the ninth is the ff loop, the longest run, which then starts at once.
JOBS ?= $(shell echo $$(( $$(nproc) + 1 )))

signoff:
	signoff run -j $(JOBS) $(CONFIG)

# The loop bench's model runs on the committed tables; they must equal the model bench's.
tables-check:
	$(PYTHON) bench/tables_check.py build/signoff/lenvern/spec/model

test: unit rtl-test signoff
	$(MAKE) tables-check

clean:
	rm -rf build
