#include "charact/pulse_width.h"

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

LongestWidths longestWidths(const std::vector<std::vector<double>>& values) {
  if (values.empty())
    throw std::invalid_argument("the longest pulse width needs a side state");
  LongestWidths longest;
  for (size_t i = 0; i < values.front().size(); ++i) {
    std::vector<double> atSlew;
    for (const auto& state : values) {
      if (state.size() != values.front().size())
        throw std::invalid_argument("the side states of a pulse-width table differ in length");
      atSlew.push_back(state[i]);
    }
    size_t s = slowestIndex(atSlew);
    longest.widths.push_back(atSlew[s]);
    longest.states.push_back(s);
  }
  return longest;
}

void PulseWidth::loadClock(Worker& worker) const {
  if (cell_.model().asyncPins().empty())
    throw std::runtime_error(cell_.cellName() + ": the clock pulse deck starts from a clear or preset pin");
  const auto& pin = cell_.model().asyncPins().front();
  auto values = cell_.deckValues();
  values["instances"] = cell_.instances();
  values["held"] = cell_.held({pin.name});
  values["async"] = pin.name;
  worker.load("ff_clock_pulse", values, {{"out", cell_.outputNames()}, {"data", cell_.model().dataPins()}});
}

void PulseWidth::loadAsync(Worker& worker, const AsyncPin& pin) const {
  auto values = cell_.deckValues();
  values["instances"] = cell_.instances();
  values["held"] = cell_.held({pin.name});
  values["async"] = pin.name;
  worker.load("ff_async_pulse", values, {{"out", cell_.outputNames()}, {"data", cell_.model().dataPins()}});
}

PointTest PulseWidth::clockPulseTest(Worker& worker, bool high, bool value, double slew) const {
  const auto& model = cell_.model();
  if (model.asyncPins().empty())
    throw std::runtime_error(cell_.cellName() + ": the clock pulse deck starts from a clear or preset pin");
  const auto& pin = model.asyncPins().front();
  double vdd = cell_.corner().vdd, rampTime = cell_.ramp(slew);
  double load = cell_.smallestLoad();
  double settleTime = cell_.settle(rampTime, load);
  auto before = model.assignmentsFor(!value), captured = model.assignmentsFor(value);
  if (before.empty() || captured.empty())
    throw std::runtime_error(cell_.cellName() + ": no data value captures " +
                             ((before.empty() ? !value : value) ? "1" : "0"));
  const auto& data = model.dataPins();
  auto prep = before.front(), capture = captured.front();

  // The data move after the first capture has settled and 0.9 ns ahead of
  // the pulse, so neither a hold nor a setup time of the data shows in it.
  // They start 100 ps after the clock's return, since corners of two
  // sources a rounding apart stop ngspice with too small a time step.
  double generous = 0.5 * nano + rampTime + settleTime, tight = 1 * pico;
  double release = 50 * pico, first = release + rampTime + 0.5 * nano;
  double back = first + generous, move = back + rampTime + 100 * pico, start = move + rampTime + 0.9 * nano;

  auto name = std::string("clock ") + (high ? "high" : "low") + " pulse " + capturing(value) + ", slew " +
              cell_.number(slew) + " s";
  // the test outlives this call, so it holds copies and the session
  auto test = std::make_shared<PushOutTest>();
  const CellContext* cell = &cell_;
  Worker* session = &worker;
  bool activeLevel = pin.activeLevel;
  auto passes = [=](double width) {
    const auto& outputs = cell->model().outputs();
    auto shape = pulseShape(width, rampTime);
    std::map<std::string, double> parameters{
        {"ramp", rampTime}, {"load", load}, {"tmax", cell->maxStep(rampTime)},
        {"c0", high ? 0 : vdd}, {"c1", high ? vdd : 0},
        {"async_on", activeLevel ? vdd : 0}, {"async_off", activeLevel ? 0 : vdd},
        {"trelease", release}, {"tprep", first}, {"tback", back}, {"tdata", move},
        {"tp", start}, {"tup", shape.rise}, {"tflat", shape.flat}, {"peak", shape.peak},
        {"tstop", start + 2 * shape.rise + shape.flat + rampTime + settleTime}};
    for (size_t i = 0; i < data.size(); ++i) {
      parameters["p_" + data[i] + "_prep"] = prep[i] ? vdd : 0;
      parameters["p_" + data[i]] = capture[i] ? vdd : 0;
    }
    std::vector<std::string> required{"tin"}, optional;
    for (const auto& output : outputs) {
      required.push_back("before_" + output.name);
      required.push_back("end_" + output.name);
      optional.push_back("t50_" + output.name);
    }
    auto where = name + ", width " + cell->number(width) + " s";
    auto values = session->simulate(parameters, required, optional, where);

    std::vector<Capture> captures;
    for (const auto& output : outputs) {
      // a first capture that did not set the flop leaves nothing to search
      if (!atRail(values["before_" + output.name], !value != output.inverted, vdd))
        throw std::runtime_error(session->deckPath() + ": " + where + ": " + output.name +
                                 " is not at the value opposite the one captured before the pulse");
      captures.push_back({atRail(values["end_" + output.name], value != output.inverted, vdd),
                          values["t50_" + output.name] - values["tin"]});
    }
    return (*test)(captures);
  };
  return {passes, generous, tight, worker.deckPath() + ": " + name};
}

double PulseWidth::clockPulse(Worker& worker, bool high, bool value, double slew,
                              std::optional<double> guess) const {
  return searchPoint(clockPulseTest(worker, high, value, slew), cell_.options().searchResolution, guess);
}

std::string PulseWidth::capturing(bool value) {
  return value ? "capturing 1" : "capturing 0";
}

std::vector<PulseWidth::SideState> PulseWidth::sideStates() const {
  const auto& data = cell_.model().dataPins();
  std::vector<SideState> states;
  for (bool clock : {false, true})
    for (size_t code = 0; code < (size_t(1) << data.size()); ++code) {
      SideState state{clock, std::vector<bool>(data.size())};
      for (size_t i = 0; i < data.size(); ++i)
        state.data[i] = (code >> i) & 1;
      states.push_back(state);
    }
  return states;
}

std::string PulseWidth::sideState(const SideState& state) const {
  return cell_.clockDataState(state.clock, state.data);
}

PointTest PulseWidth::asyncPulseTest(Worker& worker, const AsyncPin& pin, const SideState& state,
                                     double slew) const {
  const auto& model = cell_.model();
  double vdd = cell_.corner().vdd, rampTime = cell_.ramp(slew);
  double load = cell_.smallestLoad();
  double settleTime = cell_.settle(rampTime, load);
  auto capture = model.assignmentsFor(!pin.forcedState);
  if (capture.empty())
    throw std::runtime_error(cell_.cellName() + ": no data value sets the state " + pin.name + " clears");
  const auto& data = model.dataPins();
  auto captured = capture.front();

  double t0 = 50 * pico, start = t0 + 3 * rampTime + 200 * pico + settleTime;
  double generous = 0.5 * nano + rampTime + settleTime, tight = 1 * pico;

  auto name = pin.name + " pulse, slew " + cell_.number(slew) + " s, " + sideState(state);
  // the test outlives this call, so it holds copies and the session
  auto test = std::make_shared<PushOutTest>();
  const CellContext* cell = &cell_;
  Worker* session = &worker;
  bool activeLevel = pin.activeLevel, forcedState = pin.forcedState;
  auto passes = [=](double width) {
    const auto& outputs = cell->model().outputs();
    auto shape = pulseShape(width, rampTime);
    std::map<std::string, double> parameters{
        {"ramp", rampTime}, {"load", load}, {"tmax", cell->maxStep(rampTime)},
        {"p_clock_side", state.clock ? vdd : 0},
        {"async_on", activeLevel ? vdd : 0}, {"async_off", activeLevel ? 0 : vdd},
        {"t0", t0}, {"tp", start}, {"tup", shape.rise}, {"tflat", shape.flat}, {"peak", shape.peak},
        {"tstop", start + 2 * shape.rise + shape.flat + rampTime + settleTime}};
    for (size_t i = 0; i < data.size(); ++i) {
      parameters["p_" + data[i] + "_prep"] = captured[i] ? vdd : 0;
      parameters["p_" + data[i] + "_side"] = state.data[i] ? vdd : 0;
    }
    std::vector<std::string> required{"tin"}, optional;
    for (const auto& output : outputs) {
      required.push_back("end_" + output.name);
      optional.push_back("t50_" + output.name);
    }
    auto values = session->simulate(parameters, required, optional, name + ", width " + cell->number(width) + " s");

    std::vector<Capture> captures;
    for (const auto& output : outputs)
      captures.push_back({atRail(values["end_" + output.name], forcedState != output.inverted, vdd),
                          values["t50_" + output.name] - values["tin"]});
    return (*test)(captures);
  };
  return {passes, generous, tight, worker.deckPath() + ": " + name};
}

double PulseWidth::asyncPulse(Worker& worker, const AsyncPin& pin, const SideState& state, double slew,
                              std::optional<double> guess) const {
  return searchPoint(asyncPulseTest(worker, pin, state, slew), cell_.options().searchResolution, guess);
}

void PulseWidth::addJobs(std::vector<Job>& jobs, std::ostream& progress) {
  const auto& model = cell_.model();
  slews_ = cell_.axis("pulse_template", "index_1");
  std::vector<double> blank(slews_.size());
  for (const auto& arc : model.arcs()) {
    if (arc.timingType != "min_pulse_width")
      continue;
    if (arc.pin == model.clock()) {
      if (model.asyncPins().empty())
        throw std::runtime_error(cell_.cellName() + ": the clock pulse deck starts from a clear or preset pin");
      for (bool high : {true, false})
        tables_.push_back({arc.pin, arc.relatedPin, true, high, high ? "rise_constraint" : "fall_constraint",
                           {blank, blank}});
    } else {
      // an active-low pin's pulse is a low pulse
      const auto& pin = model.async(arc.pin);
      tables_.push_back({arc.pin, arc.relatedPin, false, false,
                         pin.activeLevel ? "rise_constraint" : "fall_constraint",
                         std::vector<std::vector<double>>(sideStates().size(), blank)});
    }
  }

  // a slew's search starts from the slews of its table and side state found
  // before, so its job waits for them
  const auto& units = cell_.header().units;
  auto guess = TableGuess::line(slews_.size());
  auto states = sideStates();
  for (size_t t = 0; t < tables_.size(); ++t) {
    for (size_t s = 0; s < tables_[t].values.size(); ++s) {
      size_t first = jobs.size();
      for (size_t i = 0; i < slews_.size(); ++i) {
        Job job;
        job.kind = "pulse width";
        for (size_t source : guess.sources(i))
          job.after.push_back(first + source);
        job.run = [this, t, s, i, guess, states, &units](Worker& worker) {
          auto& table = tables_[t];
          auto start = guess.at(table.values[s], i);
          if (table.clock) {
            loadClock(worker);
            table.values[s][i] = clockPulse(worker, table.high, s == 1, slews_[i] * units.time, start);
          } else {
            const auto& pin = cell_.model().async(table.pin);
            loadAsync(worker, pin);
            table.values[s][i] = asyncPulse(worker, pin, states[s], slews_[i] * units.time, start);
          }
        };
        // the clock's two tables are one arc
        bool arcEnds = i + 1 == slews_.size() && s + 1 == tables_[t].values.size() &&
                       !(tables_[t].clock && tables_[t].high);
        if (arcEnds)
          job.done = [this, t, &progress] {
            const auto& table = tables_[t];
            progress << cell_.cellName() << " " << cell_.options().corner << ": min_pulse_width " << table.pin
                     << " done, longest";
            auto sides = sideStates();
            for (size_t s : longestWidths(table.values).states)
              progress << " " << (table.clock ? capturing(s == 1) : "in " + sideState(sides[s]));
            progress << "\n";
          };
        jobs.push_back(std::move(job));
      }
    }
  }
}

void PulseWidth::write(liberty::Group& cell) const {
  for (const auto& table : tables_) {
    auto& timing = cell_.timingGroup(cell, table.pin, table.related, "min_pulse_width");
    cell_.addTable(timing, table.type, "pulse_template", slews_, {}, longestWidths(table.values).widths,
                   cell_.header().units.time);
  }
}

}  // namespace ubtau::charact
