#include "charact/stage_probe.h"

#include <sstream>

#include "charact/search.h"

namespace ubtau::charact {

// Internal nodes of the output stages. The deck measures each node at the
// edge's start and at the end of its window; the crossings of every level of
// that swing are then measured on the same run, from the input's threshold.

std::string stageProbes(const CellContext& cell, const std::vector<std::pair<std::string, std::string>>& edges) {
  const auto& stages = cell.stages();
  std::ostringstream text;
  for (const auto& [edge, end] : edges)
    for (size_t o = 0; o < stages.size(); ++o) {
      auto name = cell.model().outputs()[o].name + "_" + edge;
      auto node = "v(xdut." + stages[o].gate + ")";
      text << ".meas tran gate_start_" << name << " find " << node << " at={t" << edge << "}\n";
      text << ".meas tran gate_end_" << name << " find " << node << " at={" << end << "}\n";
    }
  return text.str();
}

std::vector<std::string> probeNames(const CellContext& cell, const std::string& edge) {
  std::vector<std::string> names;
  for (const auto& output : cell.model().outputs())
    for (size_t k = 0; k < stage::waveformLevels().size(); ++k)
      names.push_back("stage_" + output.name + "_" + edge + "_" + std::to_string(k));
  return names;
}

std::vector<std::string> probeCommands(const CellContext& cell, const spice::Measurements& values,
                                       const EdgeProbe& probe, const std::string& place) {
  const auto& stages = cell.stages();
  std::vector<std::string> commands;
  const auto& levels = stage::waveformLevels();
  double vdd = cell.corner().vdd;
  for (size_t o = 0; o < stages.size(); ++o) {
    const auto& output = cell.model().outputs()[o];
    auto name = output.name + "_" + probe.edge;
    double start = values["gate_start_" + name], end = values["gate_end_" + name];
    bool high = probe.state != output.inverted;
    // the gate swings against its output, from rail to rail within 10%
    if (!atRail(start, high, vdd) || !atRail(end, !high, vdd))
      throw spice::SimulationError(place + ": " + stages[o].gate + " of " + output.name + " moves from " +
                                   cell.number(start) + " V to " + cell.number(end) + " V at edge " + probe.edge);
    for (size_t k = 0; k < levels.size(); ++k)
      commands.push_back("meas tran stage_" + name + "_" + std::to_string(k) + " trig v(" + probe.input + ") val=" +
                         cell.number(cell.header().thresholds.inputRise * vdd) +
                         (probe.rising ? " rise=1" : " fall=1") + " td=" + cell.number(probe.start) +
                         " targ v(xdut." + stages[o].gate + ") val=" + cell.number(start + levels[k] * (end - start)) +
                         " cross=1 td=" + cell.number(probe.start));
  }
  return commands;
}

std::map<std::string, stage::WaveformPoint> probedWaveforms(const CellContext& cell, const spice::Measurements& values,
                                                            const EdgeProbe& probe, const std::string& place) {
  const auto& stages = cell.stages();
  std::map<std::string, stage::WaveformPoint> waveforms;
  const auto& levels = stage::waveformLevels();
  for (size_t o = 0; o < stages.size(); ++o) {
    const auto& output = cell.model().outputs()[o];
    auto name = output.name + "_" + probe.edge;
    stage::WaveformPoint point;
    point.sideState = probe.sideState;
    point.start = values["gate_start_" + name];
    point.end = values["gate_end_" + name];
    for (size_t k = 0; k < levels.size(); ++k) {
      double time = values["stage_" + name + "_" + std::to_string(k)];
      if (!(time < probe.window - probe.crossing))
        throw spice::SimulationError(place + ": " + stages[o].gate + " of " + output.name + " crosses " +
                                     cell.number(100 * levels[k]) + "% of its swing after the edge's window");
      point.times.push_back(time);
    }
    try {
      stage::GateWaveform check(point.times, point.start, point.end);
    } catch (const stage::StageError& error) {
      throw spice::SimulationError(place + ": " + stages[o].gate + " of " + output.name + ": " + error.what());
    }
    bool high = probe.state != output.inverted;
    waveforms[std::string(high ? "rise" : "fall") + ":" + output.name] = point;
  }
  return waveforms;
}

}  // namespace ubtau::charact
