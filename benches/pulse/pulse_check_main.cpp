// Pulses of each clear and preset pin for exactly the written library's min_pulse_width, in every clock and
// data state, at the corners given; each must clear (or preset) the flop
#include <boost/program_options.hpp>

#include <cstdio>
#include <filesystem>
#include <iostream>
#include <sstream>

#include "charact/cell_context.h"
#include "charact/search.h"
#include "charact/worker.h"
#include "liberty/liberty.h"
#include "pulse_check.h"
#include "replay.h"

namespace options = boost::program_options;
using namespace ubtau;

namespace {

constexpr double pico = 1e-12;
constexpr double nano = 1e-9;

std::string number(double value, const char* format) {
  char text[48];
  std::snprintf(text, sizeof text, format, value);
  return text;
}

std::vector<std::string> words(const std::string& text) {
  std::vector<std::string> list;
  std::istringstream in(text);
  for (std::string word; std::getline(in, word, ',');)
    if (!word.empty())
      list.push_back(word);
  return list;
}

// Every case of one corner, run on the pool
std::vector<pulsebench::PulseCase> runCorner(const charact::CellContext& cell, const std::string& libraryPath,
                                             int workers) {
  const auto& model = cell.model();
  auto library = liberty::readLibertyFile(libraryPath);
  double vdd = cell.corner().vdd;
  const auto& data = model.dataPins();

  struct Setting {
    const charact::AsyncPin* pin;
    double width, slew;
    size_t slewIndex;
    bool clock;
    std::vector<bool> prep, side;
  };
  std::vector<Setting> settings;
  for (const auto& pin : model.asyncPins()) {
    auto table = pulsebench::readPulseTable(library, cell.cellName(), pin.name, pin.activeLevel);
    auto prep = model.assignmentsFor(!pin.forcedState);
    if (prep.empty())
      throw std::runtime_error(cell.cellName() + ": no data value sets the state " + pin.name + " undoes");
    for (size_t i = 0; i < table.slews.size(); ++i)
      for (bool clock : {false, true})
        for (size_t code = 0; code < (size_t(1) << data.size()); ++code) {
          std::vector<bool> side(data.size());
          for (size_t d = 0; d < data.size(); ++d)
            side[d] = (code >> d) & 1;
          settings.push_back({&pin, table.widths[i], table.slews[i], i, clock, prep.front(), side});
        }
  }

  std::vector<pulsebench::PulseCase> cases(settings.size());
  std::vector<charact::Job> jobs;
  for (size_t c = 0; c < settings.size(); ++c) {
    charact::Job job;
    job.kind = "pulse check";
    job.run = [&, c](charact::Worker& worker) {
      const auto& setting = settings[c];
      const auto& pin = *setting.pin;
      auto values = cell.deckValues();
      values["instances"] = cell.instances();
      values["held"] = cell.held({pin.name});
      values["async"] = pin.name;
      worker.load("pulse_check", values, {{"out", cell.outputNames()}, {"data", data}});

      double ramp = cell.ramp(setting.slew), tp = 1.5 * nano;
      auto shape = charact::pulseShape(setting.width, ramp);
      std::map<std::string, double> parameters{
          {"load", 1e-15}, {"tmax", 2 * pico}, {"p_clock_side", setting.clock ? vdd : 0},
          {"async_on", pin.activeLevel ? vdd : 0}, {"async_off", pin.activeLevel ? 0 : vdd},
          {"tp", tp}, {"tup", shape.rise}, {"tflat", shape.flat}, {"peak", shape.peak},
          {"tstop", tp + 2 * shape.rise + shape.flat + 2 * nano}};
      for (size_t d = 0; d < data.size(); ++d) {
        parameters["p_" + data[d] + "_prep"] = setting.prep[d] ? vdd : 0;
        parameters["p_" + data[d] + "_side"] = setting.side[d] ? vdd : 0;
      }
      auto& pulse = cases[c];
      pulse.corner = cell.options().corner;
      pulse.pin = pin.name;
      pulse.slewIndex = setting.slewIndex;
      pulse.slew = setting.slew;
      pulse.width = setting.width;
      pulse.clock = setting.clock;
      pulse.sideState = cell.clockDataState(setting.clock, setting.side);
      std::vector<std::string> required;
      for (const auto& output : model.outputs()) {
        pulse.outputs.push_back(output.name);
        pulse.forced.push_back(pin.forcedState != output.inverted);
        required.push_back("before_" + output.name);
        required.push_back("end_" + output.name);
      }
      auto where = pin.name + " pulse of " + number(setting.width / pico, "%.2f") + " ps, slew " +
                   number(setting.slew / pico, "%.1f") + " ps, " + pulse.sideState;
      auto measured = worker.simulate(parameters, required, {}, where);
      for (const auto& output : model.outputs()) {
        pulse.before.push_back(measured["before_" + output.name]);
        pulse.end.push_back(measured["end_" + output.name]);
      }
      if (!pulsebench::setUp(pulse, vdd))
        throw std::runtime_error(worker.deckPath() + ": " + where + ": the outputs do not start at the state " +
                                 pin.name + " undoes");
    };
    jobs.push_back(std::move(job));
  }
  charact::WorkerPool pool(cell, workers);
  pool.run(jobs);
  return cases;
}

}  // namespace

int main(int argc, char** argv) {
  std::string cellName, cornerText, libFolder, runFolder, root, pending;
  int workers = 2;
  options::options_description description("pulse_check");
  description.add_options()
      ("help", "this text")
      ("cell", options::value(&cellName)->required(), "the cell")
      ("corners", options::value(&cornerText)->default_value("tt,ss,ff"), "corners, comma-separated")
      ("lib-folder", options::value(&libFolder)->default_value(std::string(UBTAU_SOURCE_DIR) + "/lib"),
       "holds CORNER/CELL.lib")
      ("pending", options::value(&pending)->default_value(std::string(UBTAU_SOURCE_DIR) + "/signoff/pending"),
       "the pending list whose misses rows a pulse that does not clear must stand in")
      ("workers", options::value(&workers)->default_value(2), "ngspice sessions")
      ("run-folder", options::value(&runFolder), "ngspice run folders (default build/pulse-check/CELL)")
      ("root", options::value(&root)->default_value(UBTAU_SOURCE_DIR), "project folder with cells/ and decks/");
  try {
    options::variables_map values;
    options::store(options::parse_command_line(argc, argv, description), values);
    if (values.count("help")) {
      std::cout << description;
      return 0;
    }
    options::notify(values);
    if (runFolder.empty())
      runFolder = "build/pulse-check/" + cellName;
    runFolder = std::filesystem::absolute(runFolder).lexically_normal().string();
    auto corners = words(cornerText);
    if (corners.empty())
      throw std::invalid_argument("--corners names no corner");

    std::vector<std::pair<std::string, bool>> runKeys;
    size_t failed = 0, total = 0;
    for (const auto& corner : corners) {
      charact::CharacterizeOptions settings;
      settings.cell = cellName;
      settings.corner = corner;
      settings.projectRoot = root;
      settings.runFolder = runFolder + "/" + corner;
      charact::CellContext cell(settings);
      double vdd = cell.corner().vdd;
      for (const auto& pulse : runCorner(cell, libFolder + "/" + corner + "/" + cellName + ".lib", workers)) {
        bool ok = pulsebench::holds(pulse, vdd);
        ++total;
        failed += !ok;
        runKeys.emplace_back(pulsebench::missKey(cellName, pulse.pin, pulse.clock), !ok);
        std::cout << corner << " " << pulse.pin << " slew " << number(pulse.slew / pico, "%.1f") << " ps "
                  << pulse.sideState << ": width " << number(pulse.width / pico, "%.2f") << " ps,";
        for (size_t k = 0; k < pulse.outputs.size(); ++k)
          std::cout << " " << pulse.outputs[k] << " " << number(pulse.before[k], "%.3f") << " -> "
                    << number(pulse.end[k], "%.3f") << " V";
        std::cout << (ok ? "" : ", not forced") << "\n";
      }
    }
    std::cout << failed << " of " << total << " pulses left the outputs short of the forced state\n";

    // a pulse that does not force the outputs holds only when the pending list names its key
    auto verdict = stagebench::judgeMisses(runKeys, pulsebench::listedPulseMisses(pending, cellName));
    for (const auto& key : verdict.listed)
      std::cout << "listed miss " << key << "\n";
    for (const auto& key : verdict.unlisted)
      std::cout << "not forced and not in " << pending << ": " << key << "\n";
    for (const auto& key : verdict.stale)
      std::cout << "listed in " << pending << " but every pulse forced the outputs or none was run: " << key << "\n";
    return verdict.holds() ? 0 : 1;
  } catch (const std::exception& error) {
    std::cerr << "pulse_check: " << error.what() << "\n";
    return 1;
  }
}
