# ubtau: the two commands of the README, and what they share
JOBS ?= 2
CELL ?= sg13g2_dfrbp_1
CORNER ?= tt

.PHONY: run test setup build library ceff-report ceff-unseen stage-report constraint-report

run: build
	./build/app/ubtau characterize --cell $(CELL) --corner $(CORNER) --workers 2

test: build
	ctest --test-dir build -j $(JOBS) --output-on-failure

setup:
	./scripts/install-packages

build: setup
	cmake -S . -B build -DCMAKE_BUILD_TYPE=Release
	cmake --build build -j $(JOBS)

# the committed library of one cell and corner, with its .stage beside it (CI rebuilds tt into build/lib)
library: build
	./build/app/ubtau characterize --cell $(CELL) --corner $(CORNER) --workers 2 --output lib/$(CORNER)/$(CELL).lib

# the effective-capacitance bench, stage and Thevenin drivers of both flip-flops, on the development
# nets at every corner, into reports/ceff-development.md
ceff-report: build
	./scripts/ceff-report --workers $(JOBS)

# the same on every unseen net, cell, arc class and corner, with the error histograms, into reports/ceff.md
ceff-unseen: build
	./scripts/ceff-report --set unseen --workers $(JOBS)

# the output stages of the committed libraries replayed at tt, ss and ff, into reports/stage.md
stage-report: build
	./scripts/stage-report

# the constraint and pulse-width tables of the committed libraries checked between their grid points, one run of
# constraint_check a cell and corner (tt, ss, ff) on JOBS workers, into reports/constraint.md
constraint-report: build
	./scripts/constraint-report --workers $(JOBS)
