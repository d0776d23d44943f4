#include "playback.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>

#include "spice/deck.h"
#include "spice/ngspice.h"
#include "proof_deck.h"
#include "solver/comparison.h"

namespace ubtau::stagebench {

namespace {

using spice::SimulationError;

constexpr double pointTolerance = 1e-5;

std::string number(double value) {
  char text[40];
  std::snprintf(text, sizeof text, "%.9g", value);
  return text;
}

bool close(double value, double reference, double tolerance) {
  return std::fabs(value - reference) <= tolerance * std::fabs(reference);
}

const char* const figures[] = {"delay", "slew"};

}  // namespace

// Limit

double playbackRatio(double ubtau, double ngspice) {
  if (!std::isfinite(ubtau) || !std::isfinite(ngspice))
    throw std::invalid_argument("no error ratio of " + number(ubtau) + " s against " + number(ngspice) + " s");
  return bench::errorRatio(ubtau, ngspice);
}

double PlaybackRow::ratio(const std::string& figure) const {
  if (figure == "delay")
    return delayRatio();
  if (figure == "slew")
    return slewRatio();
  throw std::invalid_argument("figure '" + figure + "' is neither delay nor slew");
}

WorstPlayback worstPlayback(const std::vector<PlaybackRow>& rows, const std::string& figure) {
  if (rows.empty())
    throw std::invalid_argument("no playback rows");
  WorstPlayback worst{0, rows[0].ratio(figure)};
  for (size_t k = 1; k < rows.size(); ++k) {
    double ratio = rows[k].ratio(figure);
    if (ratio > worst.ratio)
      worst = {k, ratio};
  }
  return worst;
}

// Pending list

std::string playbackKey(const std::string& corner, const PlaybackRow& row, const std::string& figure) {
  if (figure != "delay" && figure != "slew")
    throw std::invalid_argument("figure '" + figure + "' is neither delay nor slew");
  if (row.net.empty() || row.pin.empty() || row.arc.empty() || corner.empty())
    throw std::invalid_argument("a misses row needs a net, a pin, an arc and a corner");
  if (row.edge != "rise" && row.edge != "fall")
    throw std::invalid_argument("edge '" + row.edge + "' is neither rise nor fall");
  return "misses:" + row.net + "/" + row.pin + "/stage-playback-" + figure + "-" + corner + "-" + row.arc + "-" +
         row.edge;
}

std::set<std::string> listedPlayback(const std::string& pendingPath, const std::string& corner) {
  std::set<std::string> keys;
  for (const auto& key : missKeys(pendingPath)) {
    auto check = key.find("/stage-playback-");
    if (check == std::string::npos)
      continue;
    // FIGURE-CORNER-ARC-EDGE, and no corner name holds a dash
    auto rest = key.substr(check + std::string("/stage-playback-").size());
    auto dash = rest.find('-');
    if (dash != std::string::npos && rest.compare(dash + 1, corner.size() + 1, corner + "-") == 0)
      keys.insert(key);
  }
  return keys;
}

PlaybackVerdict judgePlayback(const std::vector<PlaybackRow>& rows, const std::set<std::string>& listed,
                              const std::string& corner) {
  // the held states of one pin share a key, which misses when any of them does
  std::map<std::string, bool> past;
  for (const auto& row : rows)
    for (const char* figure : figures) {
      bool over = row.ratio(figure) > 1;
      auto [found, added] = past.emplace(playbackKey(corner, row, figure), over);
      if (!added)
        found->second = found->second || over;
    }
  return judgeMisses({past.begin(), past.end()}, listed);
}

// Nets

cases::ManifestRow lightestRow(const std::vector<cases::ManifestRow>& rows) {
  const cases::ManifestRow* lightest = nullptr;
  for (const auto& row : rows)
    if (row.inRange && (!lightest || row.totalLoadFemtofarad < lightest->totalLoadFemtofarad))
      lightest = &row;
  if (!lightest)
    throw std::invalid_argument("the manifest has no in-range net");
  return *lightest;
}

// Reports

void checkReport(const ceff::DelayReport& report, const PlaybackRequest& request, const std::string& where) {
  if (report.net != request.net)
    throw SimulationError(where + ": net " + report.net + ", not " + request.net);
  if (report.relatedPin != request.related || report.outputPin != request.output || report.edge != request.edge)
    throw SimulationError(where + ": arc " + report.relatedPin + "-" + report.outputPin + " " + report.edge +
                          ", not " + request.related + "-" + request.output + " " + request.edge);
  if (report.driver != "stage")
    throw SimulationError(where + ": driver " + report.driver + ", not stage");
  if (!(request.slew > 0) || !close(report.inputSlew, request.slew, 1e-6))
    throw SimulationError(where + ": input slew " + number(report.inputSlew) + " s, not " + number(request.slew) +
                          " s");
  for (auto [name, value] : {std::pair<const char*, double>{"Ceff", report.ceff},
                             {"driver_delay", report.driverDelay},
                             {"driver_slew", report.driverSlew}})
    if (!std::isfinite(value) || !(value > 0))
      throw SimulationError(where + ": " + name + " is " + number(value) + ", not a positive number");
}

// Runs

std::vector<std::string> PlaybackProbes::nodes() const {
  std::vector<std::string> all{driver};
  all.insert(all.end(), sinks.begin(), sinks.end());
  return all;
}

PlaybackRun readPlaybackLog(const std::string& text, const PlaybackProbes& probes, const std::string& where) {
  spice::checkSimulatorOutput(text, where);
  auto nodes = probes.nodes();
  std::vector<std::string> required{"gate_slew", "gate_ceff", "supply"};
  for (const auto& node : nodes)
    for (const char* measure : {"start_", "delay_", "slew_"})
      required.push_back(measure + node);
  auto values = spice::Measurements::parse(text, required, where);
  for (const auto& name : required)
    if (!std::isfinite(values[name]))
      throw SimulationError(where + ": measure " + name + " is not a finite number");

  PlaybackRun run;
  run.inputSlew = values["gate_slew"];
  run.ceff = values["gate_ceff"];
  run.supply = values["supply"];
  for (const auto& node : nodes) {
    run.start[node] = values["start_" + node];
    run.delay[node] = values["delay_" + node];
    run.slew[node] = values["slew_" + node];
  }
  return run;
}

PlaybackRun readPlaybackLogFile(const std::string& path, const PlaybackProbes& probes, const std::string& where) {
  std::ifstream file(path);
  if (!file)
    throw SimulationError(where + ": no ngspice log " + path);
  std::stringstream text;
  text << file.rdbuf();
  return readPlaybackLog(text.str(), probes, where);
}

void checkSamePoint(const ceff::DelayReport& report, const PlaybackRun& run, const std::string& where) {
  if (!close(run.ceff, report.ceff, pointTolerance))
    throw SimulationError(where + ": the gate was rebuilt at Ceff " + number(run.ceff) + " F, the report has " +
                          number(report.ceff) + " F");
  if (!close(run.inputSlew, report.inputSlew, pointTolerance))
    throw SimulationError(where + ": the gate was rebuilt at input slew " + number(run.inputSlew) +
                          " s, the report has " + number(report.inputSlew) + " s");
}

void checkStarts(const PlaybackRun& run, bool outputRises, const std::string& where) {
  if (!(run.supply > 0))
    throw SimulationError(where + ": supply reads " + number(run.supply) + " V");
  double rail = outputRises ? 0 : run.supply;
  for (const auto& [node, value] : run.start)
    if (!ceffbench::startWithinRail(value, rail, run.supply))
      throw SimulationError(where + ": " + node + " starts at " + number(value) + " V, not within 0.1% of vdd of " +
                            number(rail) + " V");
}

// Gate

double pwlDeviation(const stage::GateWaveform& gate, int perSegment) {
  auto points = gate.samples(perSegment);
  auto knots = gate.corners();
  double swing = std::fabs(knots.back().second - knots.front().second);
  double largest = 0;
  for (size_t k = 0; k + 1 < points.size(); ++k) {
    double time = (points[k].first + points[k + 1].first) / 2;
    double chord = (points[k].second + points[k + 1].second) / 2;
    largest = std::max(largest, std::fabs(chord - gate.voltage(time)));
  }
  return largest / swing;
}

}  // namespace ubtau::stagebench
