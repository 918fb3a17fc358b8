# Main job, tests and release. The main job refines the index, characterises every cell of config/unceff.toml at
# both corners, writes the libraries, runs the whole size-ratio study and its plots, routes and simulates the six
# paths of config/paths.toml, and runs the sign-off and the own checks on the libraries. The release is run by hand
# after the main job and refuses the libraries unless tools/release.py finds them whole and signed off.
JOBS ?= $(shell nproc)
UNCEFF = build/cmake/unceff

# ccache keeps its objects in build/ccache with paths taken relative to the project, so that the fault build in a
# copy of the project (tests/faults/cp_load.sh) recompiles only the file that its patch changed
export CCACHE_DIR := $(CURDIR)/build/ccache
export CCACHE_BASEDIR := $(CURDIR)
LAUNCHER := $(if $(shell command -v ccache),-DCMAKE_CXX_COMPILER_LAUNCHER=ccache)

.PHONY: all lib test binary release

all: lib

binary:
	cmake -S . -B build/cmake -DCMAKE_BUILD_TYPE=Release $(LAUNCHER) >/dev/null
	cmake --build build/cmake -j $(JOBS)

# A stage that leaves a point, arc or cell out exits with status 3 after writing what it could. The main job then
# goes on to the sign-off and the own checks, and ends with status 3 once they pass.
lib: binary
	@left=0; \
	for stage in extract refine characterise measure unseen liberty study nets; do \
	  echo "$(UNCEFF) $$stage --jobs $(JOBS)"; \
	  $(UNCEFF) $$stage --jobs $(JOBS) || { status=$$?; [ $$status -eq 3 ] || exit $$status; left=3; }; \
	done; \
	bash tools/study_plots.sh || exit 1; \
	signoff run signoff/unceff.toml -j $(JOBS) && bash tests/own_checks.sh || exit 1; \
	$(UNCEFF) check stage-case --jobs $(JOBS) || exit 1; \
	[ $$left -eq 0 ] || echo "make lib: a stage left something out, see its summary above"; \
	exit $$left

test: binary
	python3 tools/include_order.py
	ctest --test-dir build/cmake --output-on-failure -j $(JOBS)
	python3 -m unittest discover -s tests/tools

release:
	python3 tools/release.py --jobs $(JOBS)
