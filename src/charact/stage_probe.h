// Probes of the output stages' internal nodes on the runs that fill the delay tables
#pragma once

#include <map>
#include <string>
#include <utility>
#include <vector>

#include "charact/cell_context.h"
#include "spice/ngspice.h"
#include "stage/stage_model.h"

namespace ubtau::charact {

// One measured edge of a run
struct EdgeProbe {
  std::string edge;   // a, b
  std::string input;  // the pin that switches
  bool rising = true;
  double start = 0;     // s, the input's ramp begins
  double crossing = 0;  // s after start, the input's threshold crossing
  double window = 0;    // s after start, the end of the edge's settle
  bool state = false;   // the flip-flop's after the edge
  std::string sideState;
};

// The deck's measures of each internal node at the edge's start (the
// parameter t<edge>) and at the given end expression
std::string stageProbes(const CellContext& cell, const std::vector<std::pair<std::string, std::string>>& edges);

// The names of the crossing measures of one edge
std::vector<std::string> probeNames(const CellContext& cell, const std::string& edge);

// The crossings of every level of each node's swing, measured on the same
// run from the input's threshold. A node that does not swing from rail to
// rail is refused, naming `place`.
std::vector<std::string> probeCommands(const CellContext& cell, const spice::Measurements& values,
                                       const EdgeProbe& probe, const std::string& place);

// The waveform points of every output at the edge, keyed "rise:Q"
std::map<std::string, stage::WaveformPoint> probedWaveforms(const CellContext& cell, const spice::Measurements& values,
                                                            const EdgeProbe& probe, const std::string& place);

}  // namespace ubtau::charact
