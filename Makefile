PYTHON ?= python3
JOBS ?= $(shell nproc)

.PHONY: all record cells test lock clean crossings mc opamp cost nodes noise stimulus fullscale reduction startup psrr opamp_sources views handover datasheet

all: record cells views

record:
	$(PYTHON) -m levsab.record --record doc/design_record.md

cells:
	$(PYTHON) -m levsab.build

# Symbol, its one-instance schematic and the LEF of the biquad, into build/views. signoff's rebuilt check holds
# the copies in views/ against them.
views: cells
	$(PYTHON) -m levsab.views --out build/views

# The datasheet of the last whole signoff run into doc/, which must have run on a clean commit. CI writes the same
# into build/datasheet after its own run, and never runs this.
datasheet:
	$(PYTHON) -m levsab.datasheet --out doc

# Copies the views just built into views/, after a change to the layout or the ports. CI never runs it.
handover: views
	cp build/views/biquad.sym build/views/biquad_instance.sch build/views/biquad.lef views/

# The committed design record is compared with a fresh synthesis, so test does not rewrite it.
# pytest runs beside signoff, whose DRC, LVS, extraction and faults each run on one process. It writes no
# bytecode, because signoff copies the tree for its faults while the tests run.
test: cells views
	@mkdir -p build
	PYTHONDONTWRITEBYTECODE=1 $(PYTHON) -m pytest -q -p no:cacheprovider -n $(JOBS) --dist loadscope tests \
		> build/pytest.log 2>&1 & tests=$$!; \
	signoff run signoff/biquad.toml; signoff=$$?; \
	$(PYTHON) -m levsab.datasheet --out build/datasheet; datasheet=$$?; \
	wait $$tests; pytest=$$?; \
	echo; echo "== pytest"; cat build/pytest.log; \
	test $$pytest -eq 0 && test $$signoff -eq 0 && test $$datasheet -eq 0

# Copies the locked specification after the lock changes. CI never runs it.
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build

# Shortest bench of each built block at the corner crossings, outside CI
crossings: cells
	signoff extract signoff/biquad.toml pct opamp biquad
	$(PYTHON) -m levsab.analysis.crossings --table doc/crossings.csv --jobs 6

# Mismatch bench at 300 samples at tt, with the MiM units drawn alone, the op-amp alone and the bench on the reduced
# netlist beside it, outside CI
mc: cells
	signoff extract signoff/biquad.toml biquad opamp
	signoff sim signoff/biquad.toml mismatch --samples 300 -j $(JOBS) --out build/mc
	$(PYTHON) -m levsab.analysis.mc --values build/mc/spec/values.csv --samples 300 --jobs $(JOBS) \
		--report doc/mismatch_mc.md

# Op-amp figures at the seven corners on the extracted netlist, for the finite-gain model and the design record
opamp: cells
	signoff extract signoff/biquad.toml opamp
	$(PYTHON) -m levsab.analysis.opamp_ac --table doc/opamp_corners.csv --netlist build/extracted/opamp.spice

# Cost of the sweep deck per clock period and of every step of CI, for the CI budget of the design record.
# It reads build/signoff/biquad/report.json, so a whole signoff run of the same tree must come first.
cost: cells
	signoff extract signoff/biquad.toml biquad opamp pct
	$(PYTHON) -m levsab.analysis.cost --table doc/bench_cost.csv --netlist build/spice/biquad.spice build/extracted/biquad.spice \
		--steps doc/ci_cost.csv --jobs 7

# Capacitance on the PCT nodes of the extracted biquad, for the pct_unequal figures of the design record
nodes: cells
	signoff extract signoff/biquad.toml biquad
	$(PYTHON) -m levsab.analysis.parasitic --table doc/pct_nodes.csv --netlist build/extracted/biquad.spice

# Noise bench at 2,048 samples at every corner, the seven corners side by side, outside CI
noise: cells
	signoff extract signoff/biquad.toml biquad
	$(PYTHON) -m levsab.analysis.noise --table doc/noise_corners.csv --netlist build/extracted/biquad.spice --jobs 7

# The sweep's short stimulus against the long sweep at tt, ss_cold and ff_hot, outside CI
stimulus: cells
	signoff extract signoff/biquad.toml biquad
	$(PYTHON) -m levsab.analysis.stimulus --table doc/sweep_stimulus.csv --netlist build/extracted/biquad.spice --jobs 7

# THD of the extracted biquad in 0.1 Vpp steps at tt, ss_cold and ff_hot, whose largest step that holds -60 dB is
# the design's full scale, outside CI
fullscale: cells
	signoff extract signoff/biquad.toml biquad
	$(PYTHON) -m levsab.analysis.thd --table doc/thd_full_scale.csv --netlist build/extracted/biquad.spice --jobs 6

# Sweep deck at reltol 1e-3 and 1e-5, the noise bench's tt row and the op-amp's supply current, each on the extracted
# netlist and on the reduced copy that the benches simulate, outside CI
reduction: cells
	signoff extract signoff/biquad.toml biquad opamp
	$(PYTHON) -m levsab.analysis.reduction_check --table doc/bench_netlists.csv --netlist build/extracted/biquad.spice \
		--opamp build/extracted/opamp.spice --jobs 4

# Start from the operating point with both phases low, and vin at either rail after the reset, at the seven corners,
# outside CI
startup: cells
	signoff extract signoff/biquad.toml biquad
	$(PYTHON) -m levsab.analysis.startup --table doc/startup_table.csv --netlist build/extracted/biquad.spice \
		--latched tests/cases/startup_latched.csv --jobs 7

# Supply ripple at 10 kHz on one part of the biquad's schematic at a time, at tt, ss_cold and ff_hot, outside CI
psrr: cells
	$(PYTHON) -m levsab.analysis.psrr --table doc/psrr_paths.csv --netlist build/spice/biquad.spice --jobs 7

# The op-amp part of the noise bench with each white source at tt and ff_hot, two seeds each, outside CI
opamp_sources: cells
	signoff extract signoff/biquad.toml biquad
	$(PYTHON) -m levsab.analysis.noise_opamp --table doc/noise_opamp_sources.csv \
		--netlist build/extracted/biquad.spice --jobs 6

# THD of the extracted biquad in 0.1 Vpp steps at tt, ss_cold and ff_hot with each clock net driven by one
# standard-cell buffer, buf_4 and buf_16 in turn, outside CI
thd_drive: cells
	signoff extract signoff/biquad.toml biquad
	$(PYTHON) -m levsab.analysis.thd_drive --table doc/thd_drive.csv --netlist build/extracted/biquad.spice --jobs 7
