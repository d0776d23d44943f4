#include "charact/async_to_output.h"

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

void AsyncToOutput::load(Worker& worker, const AsyncPin& pin) const {
  auto values = cell_.deckValues();
  values["held"] = cell_.held({pin.name});
  values["instances"] = cell_.instances();
  values["async"] = pin.name;
  values["stage_probes"] = stageProbes(cell_, {{"a", "tb"}});
  worker.load("ff_async_to_output", values, {{"out", cell_.outputNames()}, {"data", cell_.model().dataPins()}});
}

std::string AsyncToOutput::sideState(bool clockSide, const std::vector<bool>& side) const {
  return cell_.clockDataState(clockSide, side);
}

PointRun AsyncToOutput::run(Worker& worker, const AsyncPin& pin, double slew, double load, bool clockSide,
                            const std::vector<bool>& side, const std::string& where) const {
  // A slow clear path can outlast the window of the settle rule (RESET_B to Q
  // of sg13g2_dfrbp_2 at ss and 1 fF takes 454 ps of its 488 ps). Such a run
  // is made again with the window after the edge doubled, twice at most; the
  // preparation and the step ceiling stay as the rule gives them.
  for (int stretch = 0;; ++stretch) {
    auto run = attempt(worker, pin, slew, load, clockSide, side, where, stretch, stretch == longestStretch);
    if (run) {
      if (stretch > 0)
        ++stretched_;
      return *run;
    }
  }
}

std::optional<PointRun> AsyncToOutput::attempt(Worker& worker, const AsyncPin& pin, double slew, double load,
                                               bool clockSide, const std::vector<bool>& side,
                                               const std::string& where, int stretch, bool last) const {
  const auto& model = cell_.model();
  double rampTime = cell_.ramp(slew), settleTime = cell_.settle(rampTime, load), vdd = cell_.corner().vdd;
  double stretchFactor = double(1 << stretch);
  auto prepAssignments = model.assignmentsFor(!pin.forcedState);
  if (prepAssignments.empty())
    throw std::runtime_error(cell_.cellName() + ": no data value sets the state " + pin.name + " clears");
  const auto& prep = prepAssignments.front();

  std::map<std::string, double> parameters{{"ramp", rampTime},
                                           {"load", load},
                                           {"settle", settleTime},
                                           {"stretch", stretchFactor},
                                           {"tmax", std::min(cell_.maxStep(rampTime), settleTime / 16)},
                                           {"p_clock_side", clockSide ? vdd : 0},
                                           {"async_on", pin.activeLevel ? vdd : 0},
                                           {"async_off", pin.activeLevel ? 0 : vdd}};
  const auto& data = model.dataPins();
  for (size_t i = 0; i < data.size(); ++i) {
    parameters["p_" + data[i] + "_prep"] = prep[i] ? vdd : 0;
    parameters["p_" + data[i] + "_side"] = side[i] ? vdd : 0;
  }

  // an asserting fall crosses the threshold after 1 - threshold of its ramp
  double threshold = cell_.header().thresholds.inputRise;
  double window = (rampTime + settleTime) * stretchFactor;
  EdgeProbe probe{"a",
                  pin.name,
                  pin.activeLevel,
                  50 * pico + 2 * (rampTime + settleTime),
                  (pin.activeLevel ? threshold : 1 - threshold) * rampTime,
                  window,
                  pin.forcedState,
                  sideState(clockSide, side)};

  // before the last window, a crossing past the window's end is a reason to
  // stretch it, not a failed measure
  std::vector<std::string> required{"q_a", "leak_a"}, optional;
  for (const auto& output : model.outputs()) {
    for (const auto* measure : {"end", "gate_start", "gate_end"})
      required.push_back(std::string(measure) + "_" + output.name + "_a");
    for (const auto* measure : {"delay", "slew"})
      (last ? required : optional).push_back(std::string(measure) + "_" + output.name + "_a");
  }
  auto place = worker.deckPath() + " at " + where + (stretch > 0 ? ", settle x" + std::to_string(1 << stretch) : "");

  // every output and stage gate at its rails before and after the edge, or
  // the run is made again with a longer window
  auto settled = [&](const spice::Measurements& measured) {
    for (const auto& output : model.outputs()) {
      bool level = pin.forcedState != output.inverted;
      auto key = [&](const std::string& measure) { return measure + "_" + output.name + "_a"; };
      if (!atRail(measured[key("end")], level, vdd) || !atRail(measured[key("gate_start")], level, vdd) ||
          !atRail(measured[key("gate_end")], !level, vdd) || std::isnan(measured[key("delay")]) ||
          std::isnan(measured[key("slew")]))
        return false;
    }
    return true;
  };
  bool retry = false;
  auto values = worker.simulate(parameters, required, optional, where, [&](const spice::Measurements& measured) {
    if (!last && !settled(measured)) {
      retry = true;
      return std::make_pair(std::vector<std::string>{}, std::vector<std::string>{});
    }
    return std::make_pair(probeCommands(cell_, measured, probe, place), probeNames(cell_, "a"));
  });
  if (retry)
    return std::nullopt;

  double energy = -vdd * (values["q_a"] - values["leak_a"] * window);
  for (const auto& output : model.outputs())
    if (pin.forcedState != output.inverted)
      energy -= load * vdd * vdd;
  PointRun run;
  run.stretch = stretch;
  auto& result = run.values;
  run.waveforms = probedWaveforms(cell_, values, probe, place);
  for (const auto& output : model.outputs()) {
    bool level = pin.forcedState != output.inverted;
    auto key = [&](const std::string& measure) { return measure + "_" + output.name + "_a"; };
    if (!atRail(values[key("end")], level, vdd))
      throw spice::SimulationError(place + ": " + output.name + " ends at " + cell_.number(values[key("end")]) + " V");
    std::string sense = level ? "rise" : "fall";
    result["cell_" + sense + ":" + output.name] = values[key("delay")];
    result[sense + "_transition:" + output.name] =
        std::fabs(values[key("slew")]) / cell_.header().thresholds.slewDerate;
    result[sense + "_power:" + output.name] = energy;
  }
  return run;
}

std::vector<PointRun> AsyncToOutput::runs(Worker& worker, const AsyncPin& pin, double slew, double load) const {
  const auto& model = cell_.model();
  std::vector<PointRun> runs;
  const auto& data = model.dataPins();
  size_t count = size_t(1) << data.size();
  for (bool clockSide : {false, true}) {
    for (size_t code = 0; code < count; ++code) {
      std::vector<bool> side(data.size());
      for (size_t i = 0; i < side.size(); ++i)
        side[i] = (code >> i) & 1;
      auto where = pin.name + " slew " + cell_.number(slew) + " s, load " + cell_.number(load) + " F, " +
                   model.clock() + "=" + (clockSide ? "1 " : "0 ") + pinLevels(data, side);
      runs.push_back(run(worker, pin, slew, load, clockSide, side, where));
    }
  }
  return runs;
}

PointRun AsyncToOutput::kept(Worker& worker, const AsyncPin& pin, double slew, double load) const {
  PointRun slowest;
  for (const auto& run : runs(worker, pin, slew, load))
    keepSlowest(slowest, run);
  return slowest;
}

void AsyncToOutput::addJobs(std::vector<Job>& jobs, std::ostream& progress) {
  slews_ = cell_.axis("delay_template", "index_1");
  loads_ = cell_.axis("delay_template", "index_2");
  const auto& pins = cell_.model().asyncPins();
  points_.assign(pins.size(), std::vector<std::vector<PointRun>>(slews_.size() * loads_.size()));
  const auto& units = cell_.header().units;
  for (size_t p = 0; p < pins.size(); ++p)
    for (size_t i = 0; i < slews_.size(); ++i)
      for (size_t j = 0; j < loads_.size(); ++j) {
        Job job;
        job.kind = "asynchronous to output";
        job.run = [this, p, i, j, &units](Worker& worker) {
          const auto& pin = cell_.model().asyncPins()[p];
          load(worker, pin);
          points_[p][i * loads_.size() + j] =
              runs(worker, pin, slews_[i] * units.time, loads_[j] * units.capacitance);
        };
        if (j + 1 == loads_.size())
          job.done = [this, p, i, &progress] {
            progress << cell_.cellName() << " " << cell_.options().corner << ": "
                     << cell_.model().asyncPins()[p].name << " to outputs, slew " << slews_[i] << " done (" << (i + 1)
                     << "/" << slews_.size() << ")\n";
          };
        jobs.push_back(std::move(job));
      }
}

void AsyncToOutput::write(liberty::Group& cell, stage::StageFile& stageFile, std::ostream& progress) const {
  const auto& model = cell_.model();
  const auto& units = cell_.header().units;
  size_t runCount = 0;
  for (const auto& pinPoints : points_)
    for (const auto& point : pinPoints)
      runCount += point.size();
  progress << cell_.cellName() << " " << cell_.options().corner << ": asynchronous to outputs: " << stretched_
           << " of " << runCount << " runs needed a longer window\n";
  for (size_t p = 0; p < model.asyncPins().size(); ++p) {
    const auto& pin = model.asyncPins()[p];
    std::map<std::string, std::vector<double>> tables;
    std::map<std::string, EdgeRuns> waveforms;
    for (size_t point = 0; point < points_[p].size(); ++point) {
      PointRun slowest;
      for (const auto& run : points_[p][point])
        keepSlowest(slowest, run);
      for (const auto& [key, value] : slowest.values)
        tables[key].push_back(value);
      collectRuns(waveforms, points_[p][point], point);
    }

    for (const auto& output : model.outputs()) {
      bool rising = pin.forcedState != output.inverted;
      std::string sense = rising ? "rise" : "fall";
      auto& timing = cell_.timingGroup(cell, output.name, pin.name, rising ? "preset" : "clear");
      cell_.addTable(timing, "cell_" + sense, "delay_template", slews_, loads_,
                     tables.at("cell_" + sense + ":" + output.name), units.time);
      cell_.addTable(timing, sense + "_transition", "delay_template", slews_, loads_,
                     tables.at(sense + "_transition:" + output.name), units.time);
      auto& power = cell_.powerGroup(cell, output.name, pin.name);
      cell_.addTable(power, sense + "_power", "power_template", slews_, loads_,
                     tables.at(sense + "_power:" + output.name), units.capacitance * units.voltage * units.voltage);
      addHeldWaveforms(cell_, stageFile, pin.name, output.name, rising ? "preset" : "clear", sense, slews_, loads_,
                       waveforms.at(sense + ":" + output.name), progress);
    }
  }
}

}  // namespace ubtau::charact
