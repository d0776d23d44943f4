#include "charact/clock_to_output.h"

#include <algorithm>
#include <cmath>
#include <ostream>
#include <stdexcept>

#include "charact/search.h"
#include "charact/stage_probe.h"

namespace ubtau::charact {

namespace {

constexpr double pico = 1e-12;

}  // namespace

void ClockToOutput::load(Worker& worker) const {
  const auto& model = cell_.model();
  auto values = cell_.deckValues();
  values["held"] = cell_.held({});
  values["instances"] = cell_.instances();
  values["stage_probes"] = stageProbes(cell_, {{"a", "ta+h"}, {"b", "tb+h"}});
  worker.load("ff_clock_to_output", values, {{"out", cell_.outputNames()}, {"data", model.dataPins()}});
}

std::string ClockToOutput::sideState(const std::vector<bool>& before, const std::vector<bool>& at) const {
  const auto& data = cell_.model().dataPins();
  return data.empty() ? std::string("-") : pinLevels(data, before, ",") + ">" + pinLevels(data, at, ",");
}

PointRun ClockToOutput::run(Worker& worker, double slew, double load, const std::vector<bool>& prep,
                            const std::vector<bool>& first, const std::vector<bool>& second,
                            const std::string& where) const {
  const auto& model = cell_.model();
  double rampTime = cell_.ramp(slew), settleTime = cell_.settle(rampTime, load), vdd = cell_.corner().vdd;
  // the leakage average before each edge needs several steps inside it
  std::map<std::string, double> parameters{{"ramp", rampTime},
                                           {"load", load},
                                           {"settle", settleTime},
                                           {"tmax", std::min(cell_.maxStep(rampTime), settleTime / 16)}};
  const auto& data = model.dataPins();
  for (size_t i = 0; i < data.size(); ++i) {
    parameters["p_" + data[i] + "_prep"] = prep[i] ? vdd : 0;
    parameters["p_" + data[i] + "_a"] = first[i] ? vdd : 0;
    parameters["p_" + data[i] + "_b"] = second[i] ? vdd : 0;
  }

  bool stateA = model.nextState(first), stateB = model.nextState(second);
  if (model.nextState(prep) == stateA || stateA == stateB)
    throw std::runtime_error(where + ": side states do not switch the flip-flop");
  // the edges' windows, as the deck places them
  double window = rampTime + settleTime, firstEdge = 50 * pico + 2 * window;
  double crossing = cell_.header().thresholds.inputRise * rampTime;
  std::vector<EdgeProbe> probes{
      {"a", model.clock(), true, firstEdge, crossing, window, stateA, sideState(prep, first)},
      {"b", model.clock(), true, firstEdge + 2 * window, crossing, window, stateB, sideState(first, second)}};

  std::vector<std::string> required{"q_a", "leak_a", "q_b", "leak_b"};
  for (const auto& output : model.outputs())
    for (const auto* edge : {"a", "b"})
      for (const auto* measure : {"delay", "slew", "end", "gate_start", "gate_end"})
        required.push_back(std::string(measure) + "_" + output.name + "_" + edge);
  auto place = worker.deckPath() + " at " + where;
  auto values = worker.simulate(parameters, required, {}, where, [&](const spice::Measurements& measured) {
    std::pair<std::vector<std::string>, std::vector<std::string>> probing;
    for (const auto& probe : probes) {
      for (auto& command : probeCommands(cell_, measured, probe, place))
        probing.first.push_back(command);
      for (auto& name : probeNames(cell_, probe.edge))
        probing.second.push_back(name);
    }
    return probing;
  });

  // Every output carries the load, so each edge's internal energy is the
  // supply's less leakage and the charge of the outputs that rise; it goes
  // into the table of every output that switches at that edge.
  PointRun run;
  auto& result = run.values;
  for (const auto& probe : probes)
    for (auto& [key, point] : probedWaveforms(cell_, values, probe, place))
      run.waveforms[key] = point;
  for (const auto& [edge, state] : {std::pair<std::string, bool>{"a", stateA}, {"b", stateB}}) {
    double energy = -vdd * (values["q_" + edge] - values["leak_" + edge] * window);
    for (const auto& output : model.outputs())
      if (state != output.inverted)
        energy -= load * vdd * vdd;
    for (const auto& output : model.outputs()) {
      bool level = state != output.inverted;
      auto key = [&](const std::string& measure) { return measure + "_" + output.name + "_" + edge; };
      if (!atRail(values[key("end")], level, vdd))
        throw spice::SimulationError(place + ": " + output.name + " ends at " + cell_.number(values[key("end")]) +
                                     " V after edge " + edge);
      std::string sense = level ? "rise" : "fall";
      result["cell_" + sense + ":" + output.name] = values[key("delay")];
      result[sense + "_transition:" + output.name] =
          std::fabs(values[key("slew")]) / cell_.header().thresholds.slewDerate;
      result[sense + "_power:" + output.name] = energy;
    }
  }
  return run;
}

std::vector<PointRun> ClockToOutput::runs(Worker& worker, double slew, double load) const {
  const auto& model = cell_.model();
  auto rising = model.assignmentsFor(true);
  auto falling = model.assignmentsFor(false);
  if (rising.empty() || falling.empty())
    throw std::runtime_error(cell_.cellName() + ": next_state cannot take both values");
  std::vector<PointRun> runs;
  size_t count = std::max(rising.size(), falling.size());
  for (size_t k = 0; k < count; ++k) {
    const auto& first = rising[k % rising.size()];
    const auto& second = falling[k % falling.size()];
    auto where = "slew " + cell_.number(slew) + " s, load " + cell_.number(load) + " F, " +
                 pinLevels(model.dataPins(), first) + " then " + pinLevels(model.dataPins(), second);
    runs.push_back(run(worker, slew, load, second, first, second, where));
  }
  return runs;
}

PointRun ClockToOutput::kept(Worker& worker, double slew, double load) const {
  PointRun slowest;
  for (const auto& run : runs(worker, slew, load))
    keepSlowest(slowest, run);
  return slowest;
}

void ClockToOutput::addJobs(std::vector<Job>& jobs, std::ostream& progress) {
  slews_ = cell_.axis("delay_template", "index_1");
  loads_ = cell_.axis("delay_template", "index_2");
  points_.assign(slews_.size() * loads_.size(), {});
  const auto& units = cell_.header().units;
  for (size_t i = 0; i < slews_.size(); ++i)
    for (size_t j = 0; j < loads_.size(); ++j) {
      Job job;
      job.kind = "clock to output";
      job.run = [this, i, j, &units](Worker& worker) {
        load(worker);
        points_[i * loads_.size() + j] = runs(worker, slews_[i] * units.time, loads_[j] * units.capacitance);
      };
      if (j + 1 == loads_.size())
        job.done = [this, i, &progress] {
          progress << cell_.cellName() << " " << cell_.options().corner << ": " << cell_.model().clock()
                   << " to outputs, slew " << slews_[i] << " done (" << (i + 1) << "/" << slews_.size() << ")\n";
        };
      jobs.push_back(std::move(job));
    }
}

void ClockToOutput::write(liberty::Group& cell, stage::StageFile& stageFile, std::ostream& progress) const {
  const auto& model = cell_.model();
  const auto& units = cell_.header().units;
  std::map<std::string, std::vector<double>> tables;
  std::map<std::string, EdgeRuns> waveforms;
  for (size_t point = 0; point < points_.size(); ++point) {
    PointRun slowest;
    for (const auto& run : points_[point])
      keepSlowest(slowest, run);
    for (const auto& [key, value] : slowest.values)
      tables[key].push_back(value);
    collectRuns(waveforms, points_[point], point);
  }

  for (const auto& output : model.outputs()) {
    auto& timing = cell_.timingGroup(cell, output.name, model.clock(), "rising_edge");
    for (const auto* type : {"cell_rise", "rise_transition", "cell_fall", "fall_transition"})
      cell_.addTable(timing, type, "delay_template", slews_, loads_, tables.at(std::string(type) + ":" + output.name),
                     units.time);
    auto& power = cell_.powerGroup(cell, output.name, model.clock());
    for (const auto* type : {"rise_power", "fall_power"})
      cell_.addTable(power, type, "power_template", slews_, loads_, tables.at(std::string(type) + ":" + output.name),
                     units.capacitance * units.voltage * units.voltage);
    for (const auto* sense : {"rise", "fall"})
      addHeldWaveforms(cell_, stageFile, model.clock(), output.name, "rising_edge", sense, slews_, loads_,
                       waveforms.at(std::string(sense) + ":" + output.name), progress);
  }
}

}  // namespace ubtau::charact
