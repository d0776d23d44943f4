// ubtau delay --driver stage against ngspice running the stage's two devices into the full tree
#include <boost/program_options.hpp>

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>
#include <unistd.h>

#include "ceff/driver_arc.h"
#include "spice/deck.h"
#include "spice/kit.h"
#include "spice/ngspice.h"
#include "charact/stage_characterizer.h"
#include "liberty/liberty.h"
#include "playback.h"
#include "proof_deck.h"
#include "replay.h"
#include "rctree/rctree.h"
#include "solver/bench_deck.h"
#include "solver/comparison.h"

namespace options = boost::program_options;
using namespace ubtau;
using spice::SimulationError;
using stagebench::PlaybackRow;

namespace {

constexpr double pico = 1e-12;

// 20 samples a knot interval keep the PWL within 6e-5 of the swing of the
// curve; 80 moved no figure by more than 0.008% at tt, ss and ff.
constexpr int samplesPerSegment = 20;

std::string number(double value, const char* format = "%.10g") {
  char text[48];
  std::snprintf(text, sizeof text, format, value);
  return text;
}

std::string picoseconds(double seconds) { return number(seconds / pico, "%.3f"); }

std::string absolute(const std::string& path) {
  return std::filesystem::absolute(path).lexically_normal().string();
}

// The refusal that ubtau printed last, for the failure message
std::string lastLine(const std::string& path) {
  std::ifstream file(path);
  std::string line, last;
  while (std::getline(file, line))
    if (!line.empty())
      last = line;
  return last.empty() ? "" : ": " + last;
}

struct Settings {
  std::string ubtau, lib, stagePath, templatePath, spiceInit, modelLibrary;
  spice::Corner corner;
  stage::StageFile stageFile;
  double stepCeiling = 0;  // s
};

struct Job {
  const ceffbench::ProofNet* net = nullptr;
  const ceffbench::ArcClass* arc = nullptr;
  const ceff::DriverArc* driver = nullptr;
  double slew = 0;  // s
  std::string sideState;  // the held state played back
  std::string folder;

  std::string label() const { return net->name + " " + arc->label() + " " + sideState; }
};

struct Outcome {
  std::vector<PlaybackRow> rows;  // the driver pin, then the sinks
  double ceff = 0;
  std::string sideState;
  double deviation = 0;  // PWL against the curve, share of the swing
};

// ubtau

ceff::DelayReport runUbtau(const Settings& settings, const Job& job) {
  const auto& arc = *job.arc;
  std::string reportPath = job.folder + "/ubtau_delay.txt", logPath = job.folder + "/ubtau_delay.log";
  // a stale report must never be read as this run's
  std::remove(reportPath.c_str());

  // ubtau times the net from its driver pin, so a Q_N arc on a net of Q
  // gets a copy of the SPEF whose driver is Q_N; the wire and sinks stay
  std::string spef = job.net->spef;
  if (rctree::pinOf(job.net->driverPin) != arc.output) {
    spef = job.folder + "/" + job.net->name + ".spef";
    bench::writeFile(spef, ceffbench::spefWithDriverPin(bench::readText(job.net->spef), arc.output, job.net->spef));
  }

  double slewInUnits = job.slew / job.driver->header.units.time;
  try {
    spice::runProgram({settings.ubtau, "delay", spef, "--lib", settings.lib, "--stage", settings.stagePath, "--arc",
                         arc.arc(), "--edge", arc.edgeName(), "--slew", number(slewInUnits, "%.9g"), "--driver",
                         "stage", "--side-state", job.sideState, "--output", reportPath},
                        logPath);
  } catch (const SimulationError& error) {
    throw SimulationError("ubtau delay: " + std::string(error.what()) + lastLine(logPath));
  }

  auto report = ceff::readDelayReportFile(reportPath);
  stagebench::checkReport(report, {job.net->name, arc.related, arc.output, arc.edgeName(), job.slew}, reportPath);
  if (report.sideState != job.sideState)
    throw SimulationError(reportPath + ": side state " + report.sideState + ", not " + job.sideState);
  return report;
}

// ngspice

struct Deck {
  std::string text;
  stagebench::PlaybackProbes probes;
  double deviation = 0;
};

Deck playbackDeck(const Settings& settings, const Job& job, const ceff::DelayReport& report) {
  const auto& arc = *job.arc;
  const auto& net = *job.net;
  const auto& thresholds = job.driver->header.thresholds;
  bool rises = arc.outputRises();

  // the gate as ubtau rebuilds it, from the report's slew and Ceff, in the job's held state
  auto gate = settings.stageFile.arc(arc.related, arc.output, arc.edgeName(), job.sideState)
                  .at(report.inputSlew, report.ceff);
  auto knots = gate.corners();
  double firstKnot = knots.front().first, lastKnot = knots.back().first;

  // The gate leaves its start 50 ps into the run at the earliest. The window
  // after its last knot is the proof decks' settling rule, 20 kohm times the
  // whole load, so the far sink is at its rail well before the end.
  double shift = 50 * pico - std::min(0.0, firstKnot);
  double stop = shift + lastKnot + 0.5e-9 + 20e3 * net.totalLoad(rises);

  Deck deck;
  deck.deviation = stagebench::pwlDeviation(gate, samplesPerSegment);
  deck.probes.driver = "pin";
  std::ostringstream loads, ports;
  for (size_t k = 0; k < net.sinks.size(); ++k) {
    const auto& sink = net.sinks[k];
    deck.probes.sinks.push_back(sink.node);
    ports << (k ? " " : "") << sink.node;
    loads << (k ? "\n" : "") << "cload_" << sink.node << " " << sink.node << " 0 "
          << number(sink.capacitance(rises));
  }

  spice::DeckTemplate deckTemplate(settings.templatePath);
  deck.text = deckTemplate.expand(
      {{"net", net.name},
       {"arc", arc.arc()},
       {"edge", arc.edgeName()},
       {"corner", settings.corner.name},
       {"model_library", settings.modelLibrary},
       {"models", settings.corner.modelSection},
       {"temperature", number(settings.stageFile.temperature)},
       {"vdd", number(settings.stageFile.vdd)},
       {"input_slew", number(report.inputSlew)},
       {"ceff", number(report.ceff)},
       {"input_time", number(shift)},
       {"first_knot", number(firstKnot + shift)},
       {"output_threshold", number(rises ? thresholds.outputRise : thresholds.outputFall)},
       {"slew_first", number(rises ? thresholds.slewLowerRise : thresholds.slewUpperFall)},
       {"slew_last", number(rises ? thresholds.slewUpperRise : thresholds.slewLowerFall)},
       {"gate_waveform", stagebench::pwlLines(gate.samples(samplesPerSegment), shift)},
       {"devices", charact::stageDevices(settings.stageFile.output(arc.output).stage)},
       {"net_deck", net.deck},
       {"sink_nodes", ports.str()},
       {"loads", loads.str()},
       {"step", number(settings.stepCeiling)},
       {"stop", number(stop)},
       {"direction", rises ? "rise" : "fall"}},
      {{"probe", deck.probes.nodes()}});
  return deck;
}

Outcome runJob(const Settings& settings, const Job& job) {
  spice::makeFolders(job.folder);
  auto report = runUbtau(settings, job);
  auto reported = ceffbench::matchSinks(report, *job.net);

  auto deck = playbackDeck(settings, job, report);
  std::string deckPath = job.folder + "/playback.sp", logPath = job.folder + "/playback.log";
  std::remove(logPath.c_str());
  bench::writeFile(deckPath, deck.text);
  std::string where = deckPath + " (" + job.label() + ")";
  ceffbench::runNgspice(job.folder, "playback.sp", "playback.log", settings.spiceInit);
  auto run = stagebench::readPlaybackLogFile(logPath, deck.probes, where);
  stagebench::checkSamePoint(report, run, where);
  stagebench::checkStarts(run, job.arc->outputRises(), where);

  Outcome outcome;
  outcome.ceff = report.ceff;
  outcome.sideState = report.sideState;
  outcome.deviation = deck.deviation;
  auto row = [&](const std::string& pin, bool driver, double delay, double slew, const std::string& node) {
    PlaybackRow result;
    result.net = job.net->name;
    result.arc = job.arc->arc();
    result.edge = job.arc->edgeName();
    result.pin = pin;
    result.driver = driver;
    result.ubtauDelay = delay;
    result.ubtauSlew = slew;
    result.ngspiceDelay = run.delay.at(node);
    result.ngspiceSlew = run.slew.at(node);
    return result;
  };
  const auto& driverPin = job.net->driverPin;
  auto split = driverPin.find_last_of(":/.|");
  outcome.rows.push_back(row(driverPin.substr(0, split + 1) + job.arc->output, true, report.driverDelay,
                             report.driverSlew, deck.probes.driver));
  for (size_t k = 0; k < reported.size(); ++k)
    outcome.rows.push_back(row(reported[k].pin, false, reported[k].delay, reported[k].slew, deck.probes.sinks[k]));
  return outcome;
}

// Results

std::string describe(const PlaybackRow& row, const std::string& figure) {
  bool delay = figure == "delay";
  return row.pin + " ubtau " + picoseconds(delay ? row.ubtauDelay : row.ubtauSlew) + " ps, ngspice " +
         picoseconds(delay ? row.ngspiceDelay : row.ngspiceSlew) + " ps, ratio " +
         number(row.ratio(figure), "%.4f");
}

std::vector<PlaybackRow> sinksOf(const std::vector<PlaybackRow>& rows) {
  std::vector<PlaybackRow> sinks;
  std::copy_if(rows.begin(), rows.end(), std::back_inserter(sinks), [](const auto& row) { return !row.driver; });
  return sinks;
}

void printRun(const Job& job, const Outcome& outcome) {
  auto sinks = sinksOf(outcome.rows);
  const auto& delay = sinks[stagebench::worstPlayback(sinks, "delay").row];
  const auto& slew = sinks[stagebench::worstPlayback(sinks, "slew").row];
  const auto& driver = outcome.rows.front();
  std::cout << job.arc->label() << " " << job.net->name << " at " << picoseconds(job.slew) << " ps, Ceff "
            << number(outcome.ceff * 1e15, "%.3f") << " fF, " << outcome.sideState << ": worst delay "
            << describe(delay, "delay") << "; worst slew " << describe(slew, "slew") << "; driver pin ratios "
            << number(driver.delayRatio(), "%.4f") << " / " << number(driver.slewRatio(), "%.4f") << "\n";
}

void writeRows(const std::string& path, const std::string& command, const std::string& corner,
               const std::vector<PlaybackRow>& rows) {
  auto full = [](double seconds) { return number(seconds / pico, "%.17g"); };
  std::ofstream file(path);
  file << "# generated by " << command << "\n";
  file << "corner,net,arc,edge,pin,driver,ubtau_delay_ps,ngspice_delay_ps,delay_ratio,ubtau_slew_ps,"
          "ngspice_slew_ps,slew_ratio\n";
  for (const auto& row : rows)
    file << corner << "," << row.net << "," << row.arc << "," << row.edge << "," << row.pin << ","
         << (row.driver ? "yes" : "no") << "," << full(row.ubtauDelay) << "," << full(row.ngspiceDelay) << ","
         << number(row.delayRatio(), "%.9g") << "," << full(row.ubtauSlew) << "," << full(row.ngspiceSlew) << ","
         << number(row.slewRatio(), "%.9g") << "\n";
  file.close();
  if (!file)
    throw SimulationError("cannot write " + path);
}

int runBench(int argc, char** argv) {
  auto started = std::chrono::steady_clock::now();
  std::string root = UBTAU_SOURCE_DIR;
  std::string ubtau, cornerName, lib, stagePath, casesFolder, runFolder, heavyName, lightName, pending;
  double stepCeiling = 0;
  int workers = 2;
  options::options_description description("stage_playback");
  description.add_options()
      ("help", "this text")
      ("ubtau", options::value(&ubtau)->required(), "ubtau binary")
      ("corner", options::value(&cornerName)->required(), "tt, ss or ff")
      ("lib", options::value(&lib), "Liberty of sg13g2_dfrbp_1 (default lib/CORNER/sg13g2_dfrbp_1.lib)")
      ("stage", options::value(&stagePath), "its .stage file (default lib/CORNER/sg13g2_dfrbp_1.stage)")
      ("cases", options::value(&casesFolder)->default_value(root + "/tests/cases"),
       "folder of manifest.csv and the nets")
      ("run-folder", options::value(&runFolder), "where every run is written (default build/stage-playback/CORNER)")
      ("heavy", options::value(&heavyName)->default_value("chain_200_b"), "net run at the middle slew index")
      ("light", options::value(&lightName),
       "net run at the first slew index (default the in-range net of least total load)")
      ("pending", options::value(&pending)->default_value(root + "/signoff/pending"),
       "the pending list whose misses rows a run past the limit must stand in")
      ("step-ceiling", options::value(&stepCeiling)->default_value(1), "ngspice step ceiling, ps")
      ("workers", options::value(&workers)->default_value(2), "jobs at a time, 1 or 2");
  options::variables_map values;
  options::store(options::parse_command_line(argc, argv, description), values);
  if (values.count("help")) {
    std::cout << description;
    return 0;
  }
  options::notify(values);
  if (workers < 1 || workers > 2)
    throw std::invalid_argument("--workers must be 1 or 2, so that no more than two ngspice runs share the machine");
  if (!(stepCeiling > 0))
    throw std::invalid_argument("--step-ceiling must be above 0 ps");
  if (access(ubtau.c_str(), X_OK) != 0)
    throw std::invalid_argument("ubtau binary " + ubtau + " is missing or not executable");

  std::string command = "stage_playback";
  for (int k = 1; k < argc; ++k)
    command += std::string(" ") + argv[k];

  // corner, kit and stage file
  Settings settings;
  settings.corner = spice::findCorner(cornerName);
  if (lib.empty())
    lib = root + "/lib/" + cornerName + "/" + ceffbench::cellName + ".lib";
  if (stagePath.empty())
    stagePath = root + "/lib/" + cornerName + "/" + ceffbench::cellName + ".stage";
  if (runFolder.empty())
    runFolder = "build/stage-playback/" + cornerName;
  runFolder = absolute(runFolder);
  settings.ubtau = absolute(ubtau);
  settings.lib = absolute(lib);
  settings.stagePath = absolute(stagePath);
  settings.templatePath = root + "/decks/stage_playback.sp";
  settings.stepCeiling = stepCeiling * pico;
  auto kit = spice::locateKitFromEnvironment();
  settings.spiceInit = kit.spiceInit;
  settings.modelLibrary = kit.modelLibrary;
  settings.stageFile = stage::readStageFile(settings.stagePath, ceffbench::cellName, cornerName);
  const auto& stageFile = settings.stageFile;
  if (std::fabs(stageFile.vdd - settings.corner.vdd) > 1e-9 ||
      std::fabs(stageFile.temperature - settings.corner.temperature) > 1e-9)
    throw std::runtime_error(settings.stagePath + ": " + number(stageFile.vdd) + " V and " +
                             number(stageFile.temperature) + " C, but corner " + cornerName + " is " +
                             number(settings.corner.vdd) + " V and " + number(settings.corner.temperature) + " C");

  // arcs of the Liberty
  auto library = liberty::readLibertyFile(settings.lib);
  std::vector<ceff::DriverArc> drivers;
  for (const auto& arc : ceffbench::arcClasses()) {
    drivers.push_back(ceff::findArc(library, ceffbench::cellName, arc.related, arc.output, arc.edge));
    if (drivers.back().timingType != arc.timingType)
      throw std::runtime_error(settings.lib + ": " + arc.label() + " is " + drivers.back().timingType + ", not " +
                               arc.timingType);
  }

  // the heavy net and the light one
  auto manifest = cases::readManifest(casesFolder + "/manifest.csv");
  if (lightName.empty())
    lightName = stagebench::lightestRow(manifest).name;
  if (lightName == heavyName)
    throw std::invalid_argument("the heavy and the light net are both " + heavyName);
  pi::LoadPins rise({settings.lib}, pi::PinCapacitance::rise), fall({settings.lib}, pi::PinCapacitance::fall);
  std::vector<ceffbench::ProofNet> nets;
  for (const auto& name : {heavyName, lightName})
    nets.push_back(ceffbench::loadNet(casesFolder, ceffbench::selectRows(manifest, {name}).front(), rise, fall));

  // jobs, the heavy net at the middle slew index and the light one at the first, each held state apart
  std::vector<Job> jobs;
  for (size_t n = 0; n < nets.size(); ++n)
    for (size_t a = 0; a < ceffbench::arcClasses().size(); ++a) {
      const auto& arc = ceffbench::arcClasses()[a];
      auto held = stageFile.heldStates(arc.related, arc.output, arc.edgeName());
      for (const auto* waveforms : held) {
        Job job;
        job.net = &nets[n];
        job.arc = &arc;
        job.driver = &drivers[a];
        job.sideState = waveforms->sideState;
        const auto& index = drivers[a].delay.index1;
        if (index.empty())
          throw std::runtime_error(settings.lib + ": " + job.arc->label() + " has no slew index");
        job.slew = n == 0 ? index[index.size() / 2] : index.front();
        job.folder = runFolder + "/" + job.net->name + "/" + job.arc->folder();
        if (held.size() > 1)
          job.folder += "/" + ceffbench::stateFolder(job.sideState);
        jobs.push_back(job);
      }
    }

  std::vector<Outcome> outcomes(jobs.size());
  auto errors = bench::runJobs(jobs.size(), workers, [&](size_t index) {
    outcomes[index] = runJob(settings, jobs[index]);
  });
  bool failed = false;
  for (size_t index = 0; index < jobs.size(); ++index)
    if (!errors[index].empty()) {
      std::cerr << "stage_playback: " << jobs[index].label() << ": " << errors[index] << "\n";
      failed = true;
    }
  if (failed) {
    std::cerr << "stage_playback: stopped after a failed job, no figures\n";
    return 1;
  }

  // one line a run, then the worst over the corner
  std::vector<PlaybackRow> rows;
  double deviation = 0;
  for (size_t index = 0; index < jobs.size(); ++index) {
    printRun(jobs[index], outcomes[index]);
    rows.insert(rows.end(), outcomes[index].rows.begin(), outcomes[index].rows.end());
    deviation = std::max(deviation, outcomes[index].deviation);
  }
  writeRows(runFolder + "/playback_rows.csv", command, cornerName, rows);
  auto sinks = sinksOf(rows);
  if (sinks.empty())
    throw std::runtime_error("no sink was compared");
  std::map<std::string, double> worstRatio;
  for (const char* figure : {"delay", "slew"}) {
    auto worst = stagebench::worstPlayback(rows, figure);
    const auto& row = rows[worst.row];
    worstRatio[figure] = worst.ratio;
    std::cout << "worst " << figure << " at " << cornerName << ": " << row.arc << " " << row.edge << " " << row.net
              << " " << describe(row, figure) << "\n";
  }
  std::cout << "gate PWL within " << number(100 * deviation, "%.2g") << "% of the swing of its curve\n";
  std::cout << bench::figureLine("playback_delay_error_ratio", worstRatio["delay"]) << "\n";
  std::cout << bench::figureLine("playback_slew_error_ratio", worstRatio["slew"]) << "\n";
  std::cout << bench::figureLine("playback_sinks_compared", static_cast<double>(sinks.size())) << "\n";

  // misses and the pending list
  auto verdict = stagebench::judgePlayback(rows, stagebench::listedPlayback(pending, cornerName), cornerName);
  for (const auto& key : verdict.listed)
    std::cout << "listed miss " << key << "\n";
  for (const auto& key : verdict.unlisted)
    std::cout << "past the limit and not in " << pending << ": " << key << "\n";
  for (const auto& key : verdict.stale)
    std::cout << "listed in " << pending << " but within the limit or not run: " << key << "\n";
  std::cout << std::flush;

  double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
  std::cerr << "stage_playback: " << jobs.size() << " runs at " << cornerName << " on " << workers << " workers in "
            << number(seconds, "%.1f") << " s wall, step ceiling " << number(stepCeiling, "%g") << " ps\n";
  return verdict.holds() ? 0 : 1;
}

}  // namespace

int main(int argc, char** argv) {
  try {
    return runBench(argc, argv);
  } catch (const std::exception& error) {
    std::cerr << "stage_playback: " << error.what() << "\n";
    return 1;
  }
}
