#include "charact/point_run.h"

#include <algorithm>
#include <ostream>
#include <stdexcept>

#include "charact/search.h"

namespace ubtau::charact {

namespace {

// Keeps the slowest value seen for each key
void keepGreatest(std::map<std::string, double>& kept, const std::map<std::string, double>& values) {
  for (const auto& [key, value] : values) {
    auto found = kept.find(key);
    if (found == kept.end()) {
      kept[key] = value;
    } else {
      std::vector<double> pair{found->second, value};
      found->second = pair[slowestIndex(pair)];
    }
  }
}

}  // namespace

void keepSlowest(PointRun& kept, const PointRun& run) {
  for (const auto& [key, waveform] : run.waveforms) {
    auto colon = key.find(':');
    if (colon == std::string::npos)
      throw std::logic_error("waveform key " + key + " names no output");
    auto delayKey = "cell_" + key.substr(0, colon) + key.substr(colon);
    auto mine = run.values.find(delayKey);
    if (mine == run.values.end())
      throw std::logic_error("waveform " + key + " comes without its delay");
    auto found = kept.values.find(delayKey);
    if (found == kept.values.end() || slowestIndex({found->second, mine->second}) == 1)
      kept.waveforms[key] = waveform;
  }
  keepGreatest(kept.values, run.values);
}

void collectRuns(std::map<std::string, EdgeRuns>& edges, const std::vector<PointRun>& runs, size_t point) {
  for (const auto& run : runs)
    for (const auto& [key, waveform] : run.waveforms) {
      auto colon = key.find(':');
      if (colon == std::string::npos)
        throw std::logic_error("waveform key " + key + " names no output");
      auto sense = key.substr(0, colon), pin = key.substr(colon + 1);
      auto delay = run.values.find("cell_" + key);
      auto slew = run.values.find(sense + "_transition:" + pin);
      if (delay == run.values.end() || slew == run.values.end())
        throw std::logic_error("waveform " + key + " comes without its delay and slew");

      auto& edge = edges[key];
      auto& timings = edge.timings;
      size_t index = std::find_if(timings.begin(), timings.end(),
                                  [&](const StateTiming& timing) { return timing.state == waveform.sideState; }) -
                     timings.begin();
      if (index == timings.size()) {
        if (point != 0)
          throw std::logic_error("waveform " + key + " has side state " + waveform.sideState + " first at grid point " +
                                 std::to_string(point));
        timings.push_back({waveform.sideState, {}, {}});
        edge.waveforms.emplace_back();
      }
      if (timings[index].delays.size() != point)
        throw std::logic_error("waveform " + key + " has side state " + waveform.sideState + " twice at grid point " +
                               std::to_string(point));
      timings[index].delays.push_back(delay->second);
      timings[index].slews.push_back(slew->second);
      edge.waveforms[index].push_back(waveform);
    }
  for (const auto& [key, edge] : edges)
    for (const auto& timing : edge.timings)
      if (timing.delays.size() != point + 1)
        throw std::logic_error("waveform " + key + " has no run in side state " + timing.state + " at grid point " +
                               std::to_string(point));
}

void addHeldWaveforms(const CellContext& cell, stage::StageFile& stageFile, const std::string& related,
                      const std::string& pin, const std::string& timingType, const std::string& edge,
                      const std::vector<double>& slews, const std::vector<double>& loads, const EdgeRuns& runs,
                      std::ostream& progress) {
  auto name = related + " to " + pin + " " + edge;
  auto held = chooseHeldStates(runs.timings);
  for (const auto& state : held) {
    size_t index = 0;
    while (runs.timings[index].state != state)
      ++index;
    const auto& points = runs.waveforms[index];
    if (points.size() != slews.size() * loads.size())
      throw std::runtime_error(cell.cellName() + ": " + name + " in " + state + " has " + std::to_string(points.size()) +
                               " waveforms for its grid");
    stage::ArcWaveforms arc;
    arc.relatedPin = related;
    arc.pin = pin;
    arc.timingType = timingType;
    arc.edge = edge;
    arc.sideState = state;
    for (double slew : slews)
      arc.slews.push_back(slew * cell.header().units.time);
    for (double load : loads)
      arc.loads.push_back(load * cell.header().units.capacitance);
    arc.points = points;
    stageFile.arcs.push_back(std::move(arc));
  }

  std::string list;
  for (const auto& state : held)
    list += " " + state;
  progress << cell.cellName() << " " << cell.options().corner << ": " << name << " holds " << held.size() << " of "
           << runs.timings.size() << " side states:" << list << "\n";
}

}  // namespace ubtau::charact
