#include "charact/async_constraint.h"

#include <algorithm>
#include <cmath>
#include <memory>
#include <ostream>
#include <stdexcept>

#include "charact/search.h"

namespace ubtau::charact {

namespace {

constexpr double nano = 1e-9;

}  // namespace

void AsyncConstraint::load(Worker& worker, const AsyncPin& pin) const {
  auto values = cell_.deckValues();
  values["held"] = cell_.held({pin.name});
  values["instances"] = cell_.instances();
  values["async"] = pin.name;
  worker.load("ff_async_constraint", values, {{"out", cell_.outputNames()}, {"data", cell_.model().dataPins()}});
}

PointTest AsyncConstraint::pointTest(Worker& worker, const AsyncPin& pin, bool removal, double asyncSlew,
                                     double clockSlew) const {
  const auto& model = cell_.model();
  double vdd = cell_.corner().vdd, threshold = cell_.header().thresholds.inputRise;
  double rampClock = cell_.ramp(clockSlew), rampAsync = cell_.ramp(asyncSlew);
  double load = cell_.smallestLoad();
  double settleTime = cell_.settle(rampClock, load);
  auto capture = model.assignmentsFor(!pin.forcedState);
  if (capture.empty())
    throw std::runtime_error(cell_.cellName() + ": no data value sets the state " + pin.name + " clears");
  const auto& data = model.dataPins();
  auto captured = capture.front();

  double generous = 0.6 * nano + rampAsync + rampClock, tight = -generous;
  double clockEdge = 0.2 * nano + 2 * rampAsync + rampClock + 0.8 * nano;
  double clockMid = clockEdge + threshold * rampClock;

  auto name = std::string(removal ? "removal of " : "recovery of ") + pin.name;
  auto point = "slew " + cell_.number(asyncSlew) + " s, clock slew " + cell_.number(clockSlew) + " s";
  // the test outlives this call, so it holds copies and the session
  auto test = std::make_shared<PushOutTest>();
  const CellContext* cell = &cell_;
  Worker* session = &worker;
  bool activeLevel = pin.activeLevel, forcedState = pin.forcedState;
  auto passes = [=](double offset) {
    const auto& outputs = cell->model().outputs();
    double releaseMid = removal ? clockMid + offset : clockMid - offset;
    std::map<std::string, double> parameters{
        {"ramp_clock", rampClock}, {"ramp_async", rampAsync}, {"load", load},
        {"tmax", cell->maxStep(std::min(rampClock, rampAsync))},
        {"async_on", activeLevel ? vdd : 0}, {"async_off", activeLevel ? 0 : vdd},
        {"tc", clockEdge}, {"trelease", releaseMid - threshold * rampAsync}};
    parameters["tstop"] = std::max(clockEdge + 2 * rampClock, parameters["trelease"] + 2 * rampAsync) + settleTime;
    for (size_t i = 0; i < data.size(); ++i)
      parameters["p_" + data[i]] = captured[i] ? vdd : 0;
    std::vector<std::string> required{"tin"}, optional;
    for (const auto& output : outputs) {
      for (const auto* measure : {"end_", "peak_", "dip_"})
        required.push_back(measure + output.name);
      optional.push_back("t50_" + output.name);
    }
    auto values = session->simulate(parameters, required, optional,
                                    name + ", " + point + ", offset " + cell->number(offset) + " s");

    // removal: every output stays within 10% of the forced value
    if (removal) {
      for (const auto& output : outputs) {
        bool forced = forcedState != output.inverted;
        bool stays = forced ? values["dip_" + output.name] >= vdd * 0.9 : values["peak_" + output.name] <= vdd * 0.1;
        if (!stays)
          return false;
      }
      return true;
    }
    std::vector<Capture> captures;
    for (const auto& output : outputs)
      captures.push_back({atRail(values["end_" + output.name], !forcedState != output.inverted, vdd),
                          values["t50_" + output.name] - values["tin"]});
    return (*test)(captures);
  };
  return {passes, generous, tight, worker.deckPath() + ": " + name + ", " + point};
}

double AsyncConstraint::search(Worker& worker, const AsyncPin& pin, bool removal, double asyncSlew,
                               double clockSlew, std::optional<double> guess) const {
  return searchPoint(pointTest(worker, pin, removal, asyncSlew, clockSlew), cell_.options().searchResolution,
                     guess);
}

void AsyncConstraint::addJobs(std::vector<Job>& jobs, std::ostream& progress) {
  asyncSlews_ = cell_.axis("constraint_template", "index_1");
  clockSlews_ = cell_.axis("constraint_template", "index_2");
  for (const auto& arc : cell_.model().arcs()) {
    bool removal = arc.timingType == "removal_rising";
    if (arc.timingType != "recovery_rising" && !removal)
      continue;
    // refuses a pin that is no clear or preset before any run
    cell_.model().async(arc.pin);
    tables_.push_back({arc.pin, arc.relatedPin, arc.timingType, removal,
                       std::vector<double>(asyncSlews_.size() * clockSlews_.size())});
  }

  // a point's search starts from the points of its table found before, so
  // its job waits for them
  const auto& units = cell_.header().units;
  auto guess = TableGuess::plane(asyncSlews_.size(), clockSlews_.size());
  for (size_t t = 0; t < tables_.size(); ++t) {
    size_t first = jobs.size();
    for (size_t i = 0; i < asyncSlews_.size(); ++i)
      for (size_t j = 0; j < clockSlews_.size(); ++j) {
        size_t point = i * clockSlews_.size() + j;
        Job job;
        job.kind = "asynchronous constraint";
        for (size_t source : guess.sources(point))
          job.after.push_back(first + source);
        job.run = [this, t, i, j, point, guess, &units](Worker& worker) {
          auto& table = tables_[t];
          const auto& pin = cell_.model().async(table.pin);
          load(worker, pin);
          table.values[point] = search(worker, pin, table.removal, asyncSlews_[i] * units.time,
                                       clockSlews_[j] * units.time, guess.at(table.values, point));
        };
        if (i + 1 == asyncSlews_.size() && j + 1 == clockSlews_.size())
          job.done = [this, t, &progress] {
            progress << cell_.cellName() << " " << cell_.options().corner << ": " << tables_[t].timingType << " "
                     << tables_[t].pin << " done\n";
          };
        jobs.push_back(std::move(job));
      }
  }
}

void AsyncConstraint::write(liberty::Group& cell) const {
  for (const auto& table : tables_) {
    const auto& pin = cell_.model().async(table.pin);
    // the release is the constrained edge: a rise for an active-low pin
    auto& timing = cell_.timingGroup(cell, table.pin, table.related, table.timingType);
    cell_.addTable(timing, pin.activeLevel ? "fall_constraint" : "rise_constraint", "constraint_template",
                   asyncSlews_, clockSlews_, table.values, cell_.header().units.time);
  }
}

}  // namespace ubtau::charact
