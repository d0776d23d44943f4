// ubtau delay against ngspice runs of each flip-flop driving each case's full RC tree
#include <boost/program_options.hpp>

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <set>
#include <sstream>
#include <unistd.h>

#include "spice/kit.h"
#include "spice/ngspice.h"
#include "comparison.h"
#include "cases/cases.h"
#include "liberty/liberty.h"
#include "gate_list.h"
#include "proof_deck.h"
#include "solver/bench_deck.h"
#include "solver/comparison.h"

namespace options = boost::program_options;
using namespace ubtau;
using namespace ubtau::ceffbench;
using spice::SimulationError;

namespace {

// One driving cell of a run: its Liberty and stages, testbench setup and arcs
struct CellRun {
  std::string cell, lib, stage;
  std::vector<std::string> libs;  // the cell's own, then those of the sinks' cells
  DeckSetup setup;
  std::vector<ceff::DriverArc> arcs;  // in arcClasses() order
  double loadAxis = 0;                // F, the largest load index of Q and Q_N
};

struct Settings {
  std::string ubtau, spiceInit;
};

struct Job {
  const CellRun* cell = nullptr;
  const ProofNet* net = nullptr;
  const ArcClass* arc = nullptr;
  const ceff::DriverArc* driver = nullptr;
  double slew = 0;  // s
  bool light = false;
  std::string folder;
};

struct Outcome {
  std::vector<SinkRow> rows, driverPins;
  std::vector<PlaybackRow> playbacks;
  std::string error;
};

std::string absolute(const std::string& path) {
  return std::filesystem::absolute(path).lexically_normal().string();
}

std::string environment(const char* name) {
  const char* value = std::getenv(name);
  return value ? value : "";
}

std::string number(double value, const char* format = "%.9g") {
  char text[48];
  std::snprintf(text, sizeof text, format, value);
  return text;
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

std::vector<std::string> splitList(const std::string& text) {
  std::vector<std::string> items;
  std::istringstream parts(text);
  std::string item;
  while (std::getline(parts, item, ','))
    if (!item.empty())
      items.push_back(item);
  return items;
}

ceff::DelayReport runUbtau(const Settings& settings, const Job& job, Driver driver) {
  const auto& arc = *job.arc;
  std::string base = job.folder + "/ubtau_delay_" + driverName(driver);
  std::string reportPath = base + ".txt", logPath = base + ".log";
  // a stale report must never be read as this run's
  std::remove(reportPath.c_str());
  double slewInUnits = job.slew / job.driver->header.units.time;

  // ubtau times the net from its driver pin, so a Q_N arc on a net of Q, or
  // another cell on a net of sg13g2_dfrbp_1, gets a copy of the SPEF with
  // that driver; the wire and sinks stay
  const auto& cell = *job.cell;
  std::string spef = job.net->spef;
  if (rctree::pinOf(job.net->driverPin) != arc.output || job.net->driverCell != cell.cell) {
    spef = job.folder + "/" + job.net->name + ".spef";
    bench::writeFile(spef, spefWithDriverPin(bench::readText(job.net->spef), arc.output, job.net->spef, cell.cell));
  }

  std::vector<std::string> command{settings.ubtau, "delay", spef};
  for (const auto& lib : cell.libs) {
    command.push_back("--lib");
    command.push_back(lib);
  }
  command.insert(command.end(), {"--arc", arc.arc(), "--edge", arc.edgeName(), "--slew", number(slewInUnits),
                                 "--driver", driverName(driver), "--stage", cell.stage, "--corner", cell.setup.corner,
                                 "--output", reportPath});
  try {
    spice::runProgram(command, logPath);
  } catch (const SimulationError& error) {
    throw SimulationError("ubtau delay: " + std::string(error.what()) + lastLine(logPath));
  }

  auto report = ceff::readDelayReportFile(reportPath);
  if (report.net != job.net->name)
    throw SimulationError(reportPath + ": net " + report.net + ", not " + job.net->name);
  if (report.cell != cell.cell)
    throw SimulationError(reportPath + ": cell " + report.cell + ", not " + cell.cell);
  if (report.relatedPin != arc.related || report.outputPin != arc.output || report.edge != arc.edgeName())
    throw SimulationError(reportPath + ": arc " + report.relatedPin + "-" + report.outputPin + " " + report.edge +
                          ", not " + arc.label());
  if (std::fabs(report.inputSlew - job.slew) > 1e-6 * job.slew)
    throw SimulationError(reportPath + ": input slew " + number(report.inputSlew) + " s, not " + number(job.slew));
  if (!(report.ceff > 0))
    throw SimulationError(reportPath + ": Ceff " + number(report.ceff) + " F");
  if (report.driver != driverName(driver))
    throw SimulationError(reportPath + ": driver " + report.driver + ", not " + driverName(driver));
  if (!(report.driverDelay > 0) || !(report.driverSlew > 0))
    throw SimulationError(reportPath + ": driver pin delay " + number(report.driverDelay) + " s, slew " +
                          number(report.driverSlew) + " s");
  return report;
}

RunResult simulate(const Settings& settings, const Job& job, const DeckPoint& point, const std::string& reportState,
                   const std::string& folder, const std::string& name, const std::string& where) {
  auto plan = probes(*job.arc, *job.net, point.fullTree);
  spice::makeFolders(folder);
  std::string deckPath = folder + "/" + name + ".sp", logPath = folder + "/" + name + ".log";
  std::remove(logPath.c_str());
  bench::writeFile(deckPath, proofDeck(job.cell->setup, *job.net, *job.arc, *job.driver, point));
  checkDeckState(*job.arc, bench::readText(deckPath), reportState, where);
  runNgspice(folder, name + ".sp", name + ".log", settings.spiceInit);
  auto run = readRun(logPath, plan, where);
  checkStarts(run, plan, job.arc->outputRises(), where);
  return run;
}

Outcome runJob(const Settings& settings, const Job& job) {
  const auto& net = *job.net;
  const auto& arc = *job.arc;
  spice::makeFolders(job.folder);
  std::string where = job.cell->cell + " " + net.name + " " + arc.label();

  // both drivers, and the side state that the stage report names
  std::map<Driver, ceff::DelayReport> reports;
  std::map<Driver, std::vector<ceff::SinkTiming>> reported;
  for (auto driver : drivers()) {
    reports[driver] = runUbtau(settings, job, driver);
    reported[driver] = matchSinks(reports[driver], net);
  }
  checkReportPair(reports[Driver::stage], reports[Driver::thevenin], where);
  const auto& heldText = reports[Driver::stage].sideState;
  auto held = parseHeldStates(arc, heldText, where + ", stage report");
  double ceff = reports[Driver::stage].ceff;
  const auto& original = net.driverPin;
  std::string drivingPin = original.substr(0, original.size() - rctree::pinOf(original).size()) + arc.output;

  Outcome outcome;
  std::vector<OtherLoad> loads{OtherLoad::ceff};
  if (job.light)
    loads.push_back(OtherLoad::light);
  for (auto load : loads) {
    double otherLoad = load == OtherLoad::ceff ? ceff : job.driver->delay.index2.front();
    std::string base = load == OtherLoad::ceff ? job.folder : job.folder + "/light";

    // one testbench pair a held state; every node keeps the latest 50% time
    // and the slowest slew over them, as ubtau and the tables do
    RunResult tree, lumped;
    for (const auto& state : held) {
      std::string folder = held.size() == 1 ? base : base + "/" + stateFolder(state.name());
      std::string run = where + " " + state.name() + ", other " + otherLoadName(load);
      DeckPoint point{job.slew, ceff, otherLoad, true, state};
      keepSlowest(tree, simulate(settings, job, point, state.name(), folder, "tree", run + ", full tree"));
      point.fullTree = false;
      keepSlowest(lumped, simulate(settings, job, point, state.name(), folder, "playback", run + ", lumped Ceff"));
    }

    auto plan = probes(arc, net, true);
    JobKey key{job.cell->cell, net.name, arc.arc(), arc.edgeName(), load};
    for (auto driver : drivers()) {
      const auto& report = reports[driver];
      auto fill = [&](SinkRow row) {
        row.sideState = heldText;
        row.inputSlew = job.slew;
        row.ceff = report.ceff;
        row.rd = report.rd;
        row.rdLimited = report.rdLimited;
        return row;
      };
      for (size_t k = 0; k < net.sinks.size(); ++k) {
        const auto& sink = reported[driver][k];
        const auto& node = plan.sinks[k];
        outcome.rows.push_back(fill(compareSink(key, driver, sink.pin, sink.delay, tree.delay.at(node), sink.slew,
                                                tree.slew.at(node))));
      }
      outcome.driverPins.push_back(fill(compareSink(key, driver, drivingPin, report.driverDelay,
                                                    tree.delay.at(plan.driver), report.driverSlew,
                                                    tree.slew.at(plan.driver))));
    }
    outcome.playbacks.push_back(comparePlayback(key, lumped.delay.at(plan.driver), tree.delay.at(plan.driver)));
  }
  return outcome;
}

// Results

std::string picoseconds(double seconds) {
  return number(seconds * 1e12, "%.4f");
}

std::string full(double value) {
  return number(value, "%.17g");
}

void writeRows(const std::string& path, const std::string& corner, const std::vector<Outcome>& outcomes,
               std::vector<SinkRow> Outcome::*which) {
  std::ofstream file(path);
  file << "corner,cell,net,arc,edge,other_load,driver,side_state,input_slew_ps,ceff_ff,rd_ohm,rd_limited,sink,"
          "ubtau_delay_ps,ngspice_delay_ps,delay_ratio,ubtau_slew_ps,ngspice_slew_ps,slew_ratio\n";
  for (const auto& outcome : outcomes)
    for (const auto& row : outcome.*which)
      file << corner << "," << row.key.cell << "," << row.key.net << "," << row.key.arc << "," << row.key.edge << ","
           << otherLoadName(row.key.otherLoad) << "," << driverName(row.driver) << ",\"" << row.sideState << "\","
           << full(row.inputSlew * 1e12) << "," << full(row.ceff * 1e15) << "," << full(row.rd) << ","
           << (row.rdLimited ? "yes" : "no") << "," << row.sink << "," << full(row.ubtauDelay * 1e12) << ","
           << full(row.ngspiceDelay * 1e12) << "," << full(row.delayRatio) << "," << full(row.ubtauSlew * 1e12)
           << "," << full(row.ngspiceSlew * 1e12) << "," << full(row.slewRatio) << "\n";
  file.close();
  if (!file)
    throw SimulationError("cannot write " + path);
}

void writePlaybacks(const std::string& path, const std::string& corner, const std::vector<Outcome>& outcomes) {
  std::ofstream file(path);
  file << "corner,cell,net,arc,edge,other_load,lumped_delay_ps,tree_delay_ps,ratio\n";
  for (const auto& outcome : outcomes)
    for (const auto& playback : outcome.playbacks)
      file << corner << "," << playback.key.cell << "," << playback.key.net << "," << playback.key.arc << ","
           << playback.key.edge << "," << otherLoadName(playback.key.otherLoad) << ","
           << full(playback.lumpedDelay * 1e12) << ","
           << full(playback.treeDelay * 1e12) << "," << full(playback.ratio) << "\n";
  file.close();
  if (!file)
    throw SimulationError("cannot write " + path);
}

std::string describe(const SinkRow& row, double ubtau, double ngspice, double ratio) {
  return row.key.net + " " + row.sink + " ubtau " + picoseconds(ubtau) + " ps, ngspice " + picoseconds(ngspice) +
         " ps, ratio " + number(ratio, "%.4g");
}

// The largest total load of every net that each cell drove, against the
// cell's load axis
void writeLoads(const std::string& path, const std::string& corner, const std::vector<Job>& jobs) {
  std::ofstream file(path);
  file << "corner,cell,net,load_ff,load_axis_ff\n";
  std::set<std::pair<std::string, std::string>> written;
  for (const auto& job : jobs)
    if (written.insert({job.cell->cell, job.net->name}).second)
      file << corner << "," << job.cell->cell << "," << job.net->name << ","
           << full(std::max(job.net->totalLoad(true), job.net->totalLoad(false)) * 1e15) << ","
           << full(job.cell->loadAxis * 1e15) << "\n";
  file.close();
  if (!file)
    throw SimulationError("cannot write " + path);
}

void printWorst(const std::string& prefix, const std::vector<std::string>& cells, const std::vector<SinkRow>& rows,
                const std::vector<SinkRow>& driverPins, const std::vector<PlaybackRow>& playbacks, OtherLoad load) {
  WorstByArc worst, worstPin;
  for (const auto& row : rows)
    if (row.key.otherLoad == load)
      worst.add(row);
  for (const auto& row : driverPins)
    if (row.key.otherLoad == load)
      worstPin.add(row);
  auto print = [&](const std::string& name, const WorstPick* pick, const std::string& arc) {
    if (!pick)
      return;
    const auto& delay = *pick->delay();
    const auto& slew = *pick->slew();
    std::cout << prefix << name << " delay " << arc << ": "
              << describe(delay, delay.ubtauDelay, delay.ngspiceDelay, delay.delayRatio) << "\n";
    std::cout << prefix << name << " slew " << arc << ": "
              << describe(slew, slew.ubtauSlew, slew.ngspiceSlew, slew.slewRatio) << "\n";
  };
  for (auto driver : drivers())
    for (const auto& cell : cells)
      for (const auto& arc : arcClasses()) {
        print(driverName(driver) + " worst", worst.find(driver, cell, arc.label()), cell + " " + arc.label());
        print(driverName(driver) + " driver pin", worstPin.find(driver, cell, arc.label()), cell + " " + arc.label());
      }

  const PlaybackRow* worstPlayback = nullptr;
  for (const auto& playback : playbacks)
    if (playback.key.otherLoad == load && (!worstPlayback || playback.ratio > worstPlayback->ratio))
      worstPlayback = &playback;
  if (worstPlayback)
    std::cout << prefix << "worst playback: " << worstPlayback->key.cell << " " << worstPlayback->key.net << " "
              << worstPlayback->key.arcClass()
              << " lumped " << picoseconds(worstPlayback->lumpedDelay) << " ps, tree "
              << picoseconds(worstPlayback->treeDelay) << " ps, ratio " << number(worstPlayback->ratio, "%.4g")
              << "\n";
}

// The stage driver's figures keep the names the sign-off reads
void printFigures(const std::string& prefix, const std::vector<SinkRow>& rows,
                  const std::vector<PlaybackRow>& playbacks, OtherLoad load) {
  auto stage = figures(rows, playbacks, load, Driver::stage);
  auto thevenin = figures(rows, playbacks, load, Driver::thevenin);
  if (stage.sinks == 0 || stage.sinks != thevenin.sinks || stage.playbacks == 0)
    throw std::runtime_error(prefix + "sinks compared: " + std::to_string(stage.sinks) + " with the stage, " +
                             std::to_string(thevenin.sinks) + " with the ramp behind Rd, " +
                             std::to_string(stage.playbacks) + " playbacks");
  std::cout << bench::figureLine(prefix + "delay_error_ratio", stage.delay) << "\n";
  std::cout << bench::figureLine(prefix + "slew_error_ratio", stage.slew) << "\n";
  std::cout << bench::figureLine(prefix + "thevenin_delay_error_ratio", thevenin.delay) << "\n";
  std::cout << bench::figureLine(prefix + "thevenin_slew_error_ratio", thevenin.slew) << "\n";
  std::cout << bench::figureLine(prefix + "playback_error_ratio", stage.playback) << "\n";
  std::cout << bench::figureLine(prefix + "sinks_compared", static_cast<double>(stage.sinks)) << "\n";
}

// Setup

std::string deckHeader(const spice::Corner& corner, std::string& netlist, std::string& spiceInit) {
  std::string header = environment("SIGNOFF_HEADER"), cells = environment("SIGNOFF_NETLIST");
  if (!header.empty() && !cells.empty()) {
    netlist = cells;
    spiceInit.clear();
    return ".include \"" + header + "\"\n.include \"" + cells + "\"";
  }
  auto kit = spice::locateKitFromEnvironment();
  netlist = kit.netlist;
  spiceInit = kit.spiceInit;
  return ".lib " + kit.modelLibrary + " " + corner.modelSection + "\n.temp " + number(corner.temperature) +
         "\n.param vdd=" + number(corner.vdd) + "\n.include " + kit.netlist;
}

std::string joined(const std::vector<std::string>& items) {
  std::string text;
  for (const auto& item : items)
    text += (text.empty() ? "" : ", ") + item;
  return text;
}

int runBench(int argc, char** argv) {
  auto started = std::chrono::steady_clock::now();

  std::string casesFolder, ubtau, libFolder, cornerName, runFolder, netList, cellList, gatePath, lightList;
  int workers = 2;
  std::uint64_t seed = 0;
  options::options_description description("ceff_bench");
  description.add_options()
      ("help", "this text")
      ("cases", options::value(&casesFolder)->default_value("tests/cases"), "folder of manifest.csv and the nets")
      ("nets", options::value(&netList), "nets to run, a,b,c (default every in-range net of the manifest)")
      ("cells", options::value(&cellList), "driving cells, a,b (default sg13g2_dfrbp_1), each on every net")
      ("gate", options::value(&gatePath), "CSV of net, cell and arc class triples, in place of --nets and --cells")
      ("ubtau", options::value(&ubtau)->required(), "ubtau binary")
      ("lib-folder", options::value(&libFolder), "folder of every cell's CELL.lib and CELL.stage (default lib/CORNER)")
      ("corner", options::value(&cornerName), "tt, ss or ff (default $SIGNOFF_CORNER, else tt)")
      ("workers", options::value(&workers)->default_value(2), "jobs at a time, one ngspice or ubtau process each")
      ("run-folder", options::value(&runFolder), "where every run is written (default $SIGNOFF_DIR, else build/ceff-bench/CORNER)")
      ("seed", options::value(&seed)->default_value(7301), "seed of the input slew draws")
      ("light-other", options::value(&lightList), "nets that also run with the other output at the smallest load index")
      ("tight", "reltol and step ceiling ten times tighter, for a convergence check");
  options::variables_map values;
  options::store(options::parse_command_line(argc, argv, description), values);
  if (values.count("help")) {
    std::cout << description;
    return 0;
  }
  options::notify(values);
  if (workers < 1)
    throw std::invalid_argument("--workers must be at least 1");
  if (!gatePath.empty() && (values.count("nets") || values.count("cells")))
    throw std::invalid_argument("--gate fixes the nets and cells, so neither --nets nor --cells goes with it");

  if (cornerName.empty())
    cornerName = environment("SIGNOFF_CORNER").empty() ? "tt" : environment("SIGNOFF_CORNER");
  const auto& corner = spice::findCorner(cornerName);
  if (libFolder.empty())
    libFolder = "lib/" + corner.name;
  if (runFolder.empty())
    runFolder = environment("SIGNOFF_DIR").empty() ? "build/ceff-bench/" + corner.name : environment("SIGNOFF_DIR");
  if (access(ubtau.c_str(), X_OK) != 0)
    throw std::invalid_argument("ubtau binary " + ubtau + " is missing or not executable");

  Settings settings;
  settings.ubtau = absolute(ubtau);
  libFolder = absolute(libFolder);
  runFolder = absolute(runFolder);
  bool tight = values.count("tight") > 0;

  // what runs: the gate's triples, or every arc class of every cell on every net
  std::vector<GateEntry> gate;
  std::vector<std::string> cells, netNames;
  if (!gatePath.empty()) {
    gate = readGateList(gatePath);
    cells = gateCells(gate);
    netNames = gateNets(gate);
  } else {
    cells = parseCellList(cellList.empty() ? std::string(cellName) : cellList);
    netNames = splitList(netList);
  }

  // nets, their sinks loaded from the Liberty of the sinks' own cells
  auto rows = selectRows(cases::readManifest(casesFolder + "/manifest.csv"), netNames);
  std::set<std::string> sinkCellNames;
  for (const auto& row : rows)
    for (const auto& cell : sinkCells(casesFolder, row))
      sinkCellNames.insert(cell);
  std::vector<std::string> sinkLibs;
  for (const auto& cell : sinkCellNames)
    sinkLibs.push_back(libFolder + "/" + cell + ".lib");
  pi::LoadPins rise(sinkLibs, pi::PinCapacitance::rise), fall(sinkLibs, pi::PinCapacitance::fall);
  std::vector<ProofNet> nets;
  for (const auto& row : rows)
    nets.push_back(loadNet(casesFolder, row, rise, fall));
  std::set<std::string> light;
  for (const auto& name : splitList(lightList)) {
    if (std::none_of(nets.begin(), nets.end(), [&](const auto& net) { return net.name == name; }))
      throw std::invalid_argument("--light-other net " + name + " is not among the nets run");
    light.insert(name);
  }

  // testbench setup
  std::string netlist;
  DeckSetup shared;
  shared.corner = corner.name;
  shared.header = deckHeader(corner, netlist, settings.spiceInit);
  shared.options = tight ? "reltol=1e-6 trtol=0.3" : "reltol=1e-5 trtol=0.3";
  // With trtol=0.3 a 10 ps ceiling holds every sink delay and slew within
  // 0.2% of a run at reltol=1e-6 and a 1 ps ceiling.
  shared.stepCeiling = tight ? 1e-12 : 10e-12;
  shared.templateFolder = std::string(UBTAU_SOURCE_DIR) + "/decks";

  // The sign-off's netlist holds the cells of the [[bench]] entry, so a cell
  // listed there and not run here, or the other way round, is refused.
  if (!environment("SIGNOFF_NETLIST").empty()) {
    auto defined = subcircuitNames(netlist);
    if (std::set<std::string>(defined.begin(), defined.end()) != std::set<std::string>(cells.begin(), cells.end()))
      throw std::invalid_argument(netlist + " holds " + joined(defined) + " and the bench runs " + joined(cells) +
                                  "; the bench's cell list and what it runs must name the same cells");
  }

  // each cell's Liberty, stages and arcs
  std::vector<CellRun> cellRuns(cells.size());
  for (size_t c = 0; c < cells.size(); ++c) {
    auto& run = cellRuns[c];
    run.cell = cells[c];
    run.lib = libFolder + "/" + run.cell + ".lib";
    run.stage = libFolder + "/" + run.cell + ".stage";
    if (access(run.lib.c_str(), R_OK) != 0)
      throw std::invalid_argument("Liberty " + run.lib + " is missing or unreadable");
    if (access(run.stage.c_str(), R_OK) != 0)
      throw std::invalid_argument("stage file " + run.stage + " is missing or unreadable");
    run.libs = {run.lib};
    for (const auto& lib : sinkLibs)
      if (lib != run.lib)
        run.libs.push_back(lib);

    run.setup = shared;
    run.setup.cell = run.cell;
    run.setup.cellPorts = spice::subcircuitPorts(netlist, run.cell);
    for (const char* port : {"Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"})
      if (std::find(run.setup.cellPorts.begin(), run.setup.cellPorts.end(), port) == run.setup.cellPorts.end())
        throw std::runtime_error(netlist + ": " + run.cell + " has no port " + port);

    auto library = liberty::readLibertyFile(run.lib);
    for (const auto& arc : arcClasses()) {
      run.arcs.push_back(ceff::findArc(library, run.cell, arc.related, arc.output, arc.edge));
      if (run.arcs.back().timingType != arc.timingType)
        throw std::runtime_error(run.lib + ": " + arc.label() + " is " + run.arcs.back().timingType + ", not " +
                                 arc.timingType);
    }
    const auto& thresholds = run.arcs.front().header.thresholds;
    if (thresholds.inputRise != thresholds.inputFall || thresholds.outputRise != thresholds.outputFall ||
        thresholds.slewLowerRise != thresholds.slewLowerFall || thresholds.slewUpperRise != thresholds.slewUpperFall)
      throw std::runtime_error(run.lib + ": rise and fall thresholds differ; the input ramp takes one of each");
    run.loadAxis = std::max(cases::largestLoadIndex(run.lib, run.cell, "Q"),
                            cases::largestLoadIndex(run.lib, run.cell, "Q_N"));
  }

  // jobs
  std::vector<Job> jobs;
  auto addJob = [&](const CellRun& cell, const ProofNet& net, size_t a) {
    Job job;
    job.cell = &cell;
    job.net = &net;
    job.arc = &arcClasses()[a];
    job.driver = &cell.arcs[a];
    job.slew = drawSlew(jobSeed(seed, net.name, a), cell.arcs[a].delay.index1);
    job.light = light.count(net.name) > 0;
    job.folder = runFolder + "/" + cell.cell + "/" + net.name + "/" + job.arc->folder();
    jobs.push_back(job);
  };
  if (!gate.empty()) {
    for (const auto& entry : gate) {
      auto cell = std::find_if(cellRuns.begin(), cellRuns.end(),
                               [&](const auto& run) { return run.cell == entry.cell; });
      auto net = std::find_if(nets.begin(), nets.end(), [&](const auto& each) { return each.name == entry.net; });
      addJob(*cell, *net, entry.arc);
    }
  } else {
    for (const auto& cell : cellRuns)
      for (const auto& net : nets)
        for (size_t a = 0; a < arcClasses().size(); ++a)
          addJob(cell, net, a);
  }

  // workers
  std::vector<Outcome> outcomes(jobs.size());
  auto errors = bench::runJobs(jobs.size(), workers, [&](size_t index) {
    outcomes[index] = runJob(settings, jobs[index]);
  });
  bool failed = false;
  for (size_t index = 0; index < jobs.size(); ++index)
    if (!errors[index].empty()) {
      outcomes[index].error = errors[index];
      failed = true;
    }

  if (failed) {
    for (size_t index = 0; index < jobs.size(); ++index)
      if (!outcomes[index].error.empty())
        std::cerr << "ceff_bench: " << jobs[index].cell->cell << " " << jobs[index].net->name << " "
                  << jobs[index].arc->label() << ": " << outcomes[index].error << "\n";
    std::cerr << "ceff_bench: stopped after a failed job, no figures\n";
    return 1;
  }

  // results
  std::vector<SinkRow> allRows, allPins;
  std::vector<PlaybackRow> allPlaybacks;
  for (const auto& outcome : outcomes) {
    allRows.insert(allRows.end(), outcome.rows.begin(), outcome.rows.end());
    allPins.insert(allPins.end(), outcome.driverPins.begin(), outcome.driverPins.end());
    allPlaybacks.insert(allPlaybacks.end(), outcome.playbacks.begin(), outcome.playbacks.end());
  }
  writeRows(runFolder + "/ceff_rows.csv", corner.name, outcomes, &Outcome::rows);
  writeRows(runFolder + "/ceff_driver_pin.csv", corner.name, outcomes, &Outcome::driverPins);
  writePlaybacks(runFolder + "/ceff_playback.csv", corner.name, outcomes);
  writeLoads(runFolder + "/ceff_loads.csv", corner.name, jobs);

  printWorst("", cells, allRows, allPins, allPlaybacks, OtherLoad::ceff);
  printFigures("", allRows, allPlaybacks, OtherLoad::ceff);
  if (!light.empty()) {
    printWorst("light other ", cells, allRows, allPins, allPlaybacks, OtherLoad::light);
    printFigures("light_other_", allRows, allPlaybacks, OtherLoad::light);
  }
  std::cout << std::flush;

  double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
  std::cerr << "ceff_bench: " << jobs.size() << " jobs on " << workers << " workers in " << number(seconds, "%.1f")
            << " s wall" << (tight ? ", tight tolerances" : "") << "\n";
  return 0;
}

}  // namespace

int main(int argc, char** argv) {
  try {
    return runBench(argc, argv);
  } catch (const std::exception& error) {
    std::cerr << "ceff_bench: " << error.what() << "\n";
    return 1;
  }
}
