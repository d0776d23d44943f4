// The runs of one clock or asynchronous grid point, the slowest kept, and the held side states' waveforms
#pragma once

#include <iosfwd>
#include <map>
#include <string>
#include <vector>

#include "charact/cell_context.h"
#include "charact/held_states.h"
#include "stage/stage_model.h"

namespace ubtau::charact {

// One transient of a clock or asynchronous point: its delays, slews and
// energies keyed "cell_rise:Q" and so on, and the internal node's crossing
// times of each output keyed by the output's edge ("rise:Q").
struct PointRun {
  std::map<std::string, double> values;
  std::map<std::string, stage::WaveformPoint> waveforms;
  int stretch = 0;  // the edge's window was the settle rule's times 2^stretch
};

// Keeps the slowest value of each key over the side states. A waveform
// comes with its output's delay: it is replaced exactly when the run's delay
// for that edge ("cell_rise:Q") is the one kept.
void keepSlowest(PointRun& kept, const PointRun& run);

// Every side state's runs of one output edge over an arc's grid: the delay
// and slew of each state at each point, and its waveforms beside them. The
// states are in the order of the runs, the template's fixed order.
struct EdgeRuns {
  std::vector<StateTiming> timings;
  std::vector<std::vector<stage::WaveformPoint>> waveforms;
};

// Adds the runs of grid point `point` (0, 1, ... in row-major order) to the
// output edges they measured, keyed "rise:Q". A point must have the states of
// the first, each once.
void collectRuns(std::map<std::string, EdgeRuns>& edges, const std::vector<PointRun>& runs, size_t point);

// The held side states of one arc's output edge go into the stage file, each
// with its whole grid, and the choice is reported on `progress`. Slews and
// loads are in library units.
void addHeldWaveforms(const CellContext& cell, stage::StageFile& stageFile, const std::string& related,
                      const std::string& pin, const std::string& timingType, const std::string& edge,
                      const std::vector<double>& slews, const std::vector<double>& loads, const EdgeRuns& runs,
                      std::ostream& progress);

}  // namespace ubtau::charact
