#include "charact/data_constraint.h"

#include <algorithm>
#include <cmath>
#include <memory>
#include <ostream>
#include <stdexcept>

#include "charact/search.h"

namespace ubtau::charact {

namespace {

constexpr double pico = 1e-12;
constexpr double nano = 1e-9;

}  // namespace

void DataConstraint::load(Worker& worker) const {
  auto values = cell_.deckValues();
  values["held"] = cell_.held({});
  values["instances"] = cell_.instances();
  worker.load("ff_data_constraint", values, {{"out", cell_.outputNames()}, {"data", cell_.model().dataPins()}});
}

std::vector<PointTest> DataConstraint::pointTests(Worker& worker, const std::string& pin, bool hold,
                                                  bool risingData, double dataSlew, double clockSlew) const {
  const auto& model = cell_.model();
  double vdd = cell_.corner().vdd, threshold = cell_.header().thresholds.inputRise;
  double rampClock = cell_.ramp(clockSlew), rampData = cell_.ramp(dataSlew);
  double load = cell_.smallestLoad();
  double settleTime = cell_.settle(rampClock, load);
  const auto& data = model.dataPins();
  size_t index = std::find(data.begin(), data.end(), pin) - data.begin();

  double t0 = 50 * pico, window = rampClock + settleTime;
  double earliestData = t0 + window + rampClock + 0.2 * nano;
  double generous = 0.6 * nano + rampData + rampClock;
  double tight = -generous;
  double clockEdge = hold ? earliestData + 3 * rampData + rampClock + 0.8 * nano : earliestData + rampData + generous;
  // the second data edge of a setup run lies past every run's end
  double stop = clockEdge + 2 * rampClock + generous + 2 * rampData + settleTime + 0.5 * nano;

  auto name = std::string(hold ? "hold of " : "setup of ") + pin + (risingData ? " rising" : " falling");
  auto point = "data slew " + cell_.number(dataSlew) + " s, clock slew " + cell_.number(clockSlew) + " s";
  auto sides = model.sensitisingFor(pin);
  std::vector<PointTest> tests;
  for (const auto& side : sides) {
    auto withPin = [&](bool value) {
      auto assignment = side;
      assignment[index] = value;
      return assignment;
    };
    bool oldValue = !risingData;
    std::vector<bool> prep, mid, last;
    if (!hold) {
      prep = withPin(oldValue);
      mid = last = withPin(!oldValue);
    } else {
      prep = last = withPin(!oldValue);
      mid = withPin(oldValue);
    }
    bool target = model.nextState(mid);

    // the test outlives this call, so it holds copies and the session
    auto test = std::make_shared<PushOutTest>();
    const CellContext* cell = &cell_;
    Worker* session = &worker;
    auto passes = [=](double offset) {
      const auto& outputs = cell->model().outputs();
      std::map<std::string, double> parameters{
          {"ramp_clock", rampClock}, {"ramp_data", rampData}, {"load", load},
          {"tmax", cell->maxStep(std::min(rampClock, rampData))},
          {"t0", t0}, {"h", window}, {"tc", clockEdge}};
      double clockMid = clockEdge + threshold * rampClock;
      if (!hold) {
        parameters["tdata1"] = clockMid - offset - threshold * rampData;
        parameters["tdata2"] = stop + nano;
      } else {
        parameters["tdata1"] = earliestData;
        parameters["tdata2"] = clockMid + offset - threshold * rampData;
      }
      double lastData = hold ? parameters["tdata2"] : parameters["tdata1"];
      parameters["tstop"] = std::max(clockEdge + 2 * rampClock, lastData + 2 * rampData) + settleTime + 0.5 * nano;
      for (size_t i = 0; i < data.size(); ++i) {
        parameters["p_" + data[i] + "_prep"] = prep[i] ? vdd : 0;
        parameters["p_" + data[i] + "_mid"] = mid[i] ? vdd : 0;
        parameters["p_" + data[i] + "_last"] = last[i] ? vdd : 0;
      }
      std::vector<std::string> required{"tin"}, optional;
      for (const auto& output : outputs) {
        required.push_back("end_" + output.name);
        optional.push_back("t50_" + output.name);
      }
      auto values = session->simulate(parameters, required, optional,
                                      name + ", " + point + ", offset " + cell->number(offset) + " s");

      std::vector<Capture> captures;
      for (const auto& output : outputs)
        captures.push_back({atRail(values["end_" + output.name], target != output.inverted, vdd),
                            values["t50_" + output.name] - values["tin"]});
      return (*test)(captures);
    };

    auto where = worker.deckPath() + ": " + name + ", " + point;
    if (sides.size() > 1)
      where += ", side state " + pinLevels(data, side);
    tests.push_back({passes, generous, tight, where});
  }
  return tests;
}

std::vector<double> DataConstraint::search(Worker& worker, const std::string& pin, bool hold, bool risingData,
                                           double dataSlew, double clockSlew,
                                           const std::vector<std::optional<double>>& guesses) const {
  auto tests = pointTests(worker, pin, hold, risingData, dataSlew, clockSlew);
  if (!guesses.empty() && guesses.size() != tests.size())
    throw std::logic_error(std::string(hold ? "hold of " : "setup of ") + pin + ": " +
                           std::to_string(guesses.size()) + " guesses for " + std::to_string(tests.size()) +
                           " side states");
  std::vector<double> constraints;
  for (size_t s = 0; s < tests.size(); ++s)
    constraints.push_back(searchPoint(tests[s], cell_.options().searchResolution,
                                      guesses.empty() ? std::nullopt : guesses[s]));
  return constraints;
}

void DataConstraint::addJobs(std::vector<Job>& jobs, std::ostream& progress) {
  const auto& model = cell_.model();
  dataSlews_ = cell_.axis("constraint_template", "index_1");
  clockSlews_ = cell_.axis("constraint_template", "index_2");
  for (const auto& arc : model.arcs()) {
    bool hold = arc.timingType == "hold_rising";
    if (arc.timingType != "setup_rising" && !hold)
      continue;
    if (arc.relatedPin != model.clock())
      throw std::runtime_error(cell_.cellName() + ": " + arc.timingType + " of " + arc.pin +
                               " must relate to the clock");
    for (bool rising : {true, false})
      tables_.push_back({arc.pin, arc.timingType, hold, rising,
                         std::vector<double>(dataSlews_.size() * clockSlews_.size())});
  }

  // each side state's search starts from the points of its own table found
  // before, so a point's job waits for them
  const auto& units = cell_.header().units;
  auto guess = TableGuess::plane(dataSlews_.size(), clockSlews_.size());
  for (size_t t = 0; t < tables_.size(); ++t) {
    tables_[t].sides.assign(model.sensitisingFor(tables_[t].pin).size(), std::vector<double>(guess.size()));
    size_t first = jobs.size();
    for (size_t i = 0; i < dataSlews_.size(); ++i)
      for (size_t j = 0; j < clockSlews_.size(); ++j) {
        size_t point = i * clockSlews_.size() + j;
        Job job;
        job.kind = "data constraint";
        for (size_t source : guess.sources(point))
          job.after.push_back(first + source);
        job.run = [this, t, i, j, point, guess, &units](Worker& worker) {
          auto& table = tables_[t];
          std::vector<std::optional<double>> guesses;
          for (const auto& side : table.sides)
            guesses.push_back(guess.at(side, point));
          load(worker);
          auto found = search(worker, table.pin, table.hold, table.rising, dataSlews_[i] * units.time,
                              clockSlews_[j] * units.time, guesses);
          for (size_t s = 0; s < found.size(); ++s)
            table.sides[s][point] = found[s];
          table.values[point] = found[slowestIndex(found)];
        };
        if (i + 1 == dataSlews_.size() && j + 1 == clockSlews_.size())
          job.done = [this, t, &progress] {
            const auto& table = tables_[t];
            progress << cell_.cellName() << " " << cell_.options().corner << ": " << table.timingType << " "
                     << table.pin << (table.rising ? " rise" : " fall") << " done\n";
          };
        jobs.push_back(std::move(job));
      }
  }
}

void DataConstraint::write(liberty::Group& cell) const {
  for (const auto& table : tables_) {
    auto& timing = cell_.timingGroup(cell, table.pin, cell_.model().clock(), table.timingType);
    cell_.addTable(timing, table.rising ? "rise_constraint" : "fall_constraint", "constraint_template", dataSlews_,
                   clockSlews_, table.values, cell_.header().units.time);
  }
}

}  // namespace ubtau::charact
