// Stored internal waveforms, rebuilt from the .stage file, against the raw ones of the same run
#include <boost/program_options.hpp>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <iostream>
#include <sstream>

#include "charact/characterizer.h"
#include "spice/deck.h"
#include "spice/kit.h"
#include "spice/ngspice.h"
#include "charact/stage_characterizer.h"
#include "replay.h"
#include "stage/stage_model.h"

namespace options = boost::program_options;
using namespace ubtau;

namespace {

constexpr double pico = 1e-12;

std::string number(double value, const char* format = "%.10g") {
  char text[48];
  std::snprintf(text, sizeof text, format, value);
  return text;
}

struct PinTiming {
  double delay = 0;
  double slew = 0;
};

// The stage's two devices into the point's load, the gate driven by `gate`
class ReplayDeck {
 public:
  ReplayDeck(spice::NgspiceSession& session, const std::string& root, const spice::Kit& kit,
             const spice::Corner& corner, const liberty::Header& header)
      : session_(session), root_(root), kit_(kit), corner_(corner), header_(header) {}

  PinTiming run(const std::string& name, const stage::OutputStage& stage, const std::string& source,
                const std::vector<std::pair<double, double>>& gate, double shift, double stop, double load) {
    const auto& thresholds = header_.thresholds;
    spice::DeckTemplate deck(root_ + "/decks/stage_replay.sp");
    double step = std::min(1 * pico, stop / 2000);
    auto file = name + "_" + source + ".sp";
    deck.write(session_.runFolder() + "/" + file,
               {{"cell", stage.cell},
                {"pin", stage.pin},
                {"corner", corner_.name},
                {"source", source},
                {"model_library", kit_.modelLibrary},
                {"models", corner_.modelSection},
                {"temperature", number(corner_.temperature)},
                {"vdd", number(corner_.vdd)},
                {"load", number(load)},
                {"input_time", number(shift)},
                {"output_threshold", number(thresholds.outputRise)},
                {"slew_lower", number(thresholds.slewLowerRise)},
                {"slew_upper", number(thresholds.slewUpperRise)},
                {"gate_waveform", stagebench::pwlLines(gate, shift)},
                {"devices", charact::stageDevices(stage)},
                {"step", number(step)},
                {"stop", number(stop)}});
    auto where = session_.runFolder() + "/" + file;
    spice::checkSimulatorOutput(session_.run({"source " + file}), where);
    auto output = session_.run({"run"});
    spice::checkSimulatorOutput(output, where);
    auto values = spice::Measurements::parse(output, {"delay", "slew"}, where);
    session_.run({"destroy all", "remcirc"});
    return {values["delay"], std::fabs(values["slew"]) / thresholds.slewDerate};
  }

 private:
  spice::NgspiceSession& session_;
  std::string root_;
  spice::Kit kit_;
  spice::Corner corner_;
  liberty::Header header_;
};

std::vector<std::pair<size_t, size_t>> parsePoints(const std::string& text) {
  std::vector<std::pair<size_t, size_t>> points;
  std::istringstream words(text);
  std::string word;
  while (words >> word) {
    size_t comma = word.find(',');
    size_t used = 0;
    try {
      if (comma == std::string::npos)
        throw std::invalid_argument(word);
      size_t i = std::stoul(word.substr(0, comma), &used);
      if (used != comma)
        throw std::invalid_argument(word);
      size_t j = std::stoul(word.substr(comma + 1), &used);
      if (used != word.size() - comma - 1)
        throw std::invalid_argument(word);
      points.push_back({i, j});
    } catch (const std::logic_error&) {
      throw std::invalid_argument("--points takes SLEW,LOAD index pairs, not '" + word + "'");
    }
  }
  if (points.empty())
    throw std::invalid_argument("--points names no point");
  return points;
}

}  // namespace

int main(int argc, char** argv) {
  std::string stagePath, cell, corner, pointText, betweenText, runFolder, root, pending;
  double limit = 0.005, betweenLimit = 0.015;
  options::options_description description("stage_replay");
  description.add_options()
      ("help", "this text")
      ("stage", options::value(&stagePath)->required(), "the .stage file written with the Liberty")
      ("cell", options::value(&cell)->default_value("sg13g2_dfrbp_1"), "its cell")
      ("corner", options::value(&corner)->required(), "its corner")
      ("points", options::value(&pointText)->default_value("0,0 3,8 9,9"), "grid points as SLEW,LOAD indices")
      ("between", options::value(&betweenText)->default_value("0,0 3,7"),
       "grid cells, by their lower SLEW,LOAD indices, replayed at their middle")
      ("between-limit", options::value(&betweenLimit)->default_value(0.015),
       "largest error in the middle of a cell, the table interpolation's share of the budget")
      ("pending", options::value(&pending)->default_value(std::string(UBTAU_SOURCE_DIR) + "/signoff/pending"),
       "the pending list whose misses rows a miss in the middle of a cell must stand in")
      ("limit", options::value(&limit)->default_value(0.005), "largest relative error in delay and slew")
      ("run-folder", options::value(&runFolder), "ngspice run folders (default build/stage-replay/CORNER)")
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
      runFolder = "build/stage-replay/" + corner;
    runFolder = std::filesystem::absolute(runFolder).lexically_normal().string();
    auto points = parsePoints(pointText);
    auto cells = betweenText.empty() ? std::vector<std::pair<size_t, size_t>>{} : parsePoints(betweenText);

    auto file = stage::readStageFile(stagePath, cell, corner);
    charact::CharacterizeOptions settings;
    settings.cell = cell;
    settings.corner = corner;
    settings.projectRoot = root;
    settings.runFolder = runFolder + "/cell";
    charact::Characterizer characterizer(settings, std::cerr);
    auto kit = spice::locateKitFromEnvironment();
    spice::NgspiceSession session(runFolder + "/replay", kit.spiceInit, kit.name);
    ReplayDeck deck(session, root, kit, spice::findCorner(corner), characterizer.header());

    // one point: the raw gate and the rebuilt one through the same devices
    auto replay = [&](const stage::ArcWaveforms& arc, size_t i, size_t j, double slew, double load,
                      const charact::Characterizer::RawWaveform& raw, const std::string& place) {
      const auto& outputStage = file.output(arc.pin).stage;
      auto rebuilt = arc.at(slew, load).samples(20);

      // both gates share one time base: the edge's window starts 50 ps in and the
      // run ends 20 ps after it, off the last PWL corner
      double shift = 50 * pico - raw.windowStart, stop = raw.samples.back().first + shift + 20 * pico;
      auto held = file.heldStates(arc.relatedPin, arc.pin, arc.edge);
      size_t state = std::find(held.begin(), held.end(), &arc) - held.begin();
      auto name = arc.relatedPin + "_" + arc.pin + "_" + arc.edge + "_" + place + "_state" + std::to_string(state);
      auto fromRaw = deck.run(name, outputStage, "raw", raw.samples, shift, stop, load);
      auto fromFile = deck.run(name, outputStage, "rebuilt", rebuilt, shift, stop, load);

      stagebench::ReplayRow row;
      row.arc = arc.relatedPin + "-" + arc.pin + " " + arc.edge;
      row.slewIndex = i;
      row.loadIndex = j;
      row.sideState = arc.sideState;
      row.cellDelay = raw.delay;
      row.cellSlew = raw.slew;
      row.rawDelay = fromRaw.delay;
      row.rawSlew = fromRaw.slew;
      row.rebuiltDelay = fromFile.delay;
      row.rebuiltSlew = fromFile.slew;
      std::cout << row.arc << " " << place << " (" << number(slew / pico, "%.1f") << " ps, "
                << number(load * 1e15, "%.2f") << " fF) " << row.sideState << ": cell "
                << number(row.cellDelay / pico, "%.3f") << " / " << number(row.cellSlew / pico, "%.3f")
                << " ps, raw gate " << number(row.rawDelay / pico, "%.3f") << " / "
                << number(row.rawSlew / pico, "%.3f") << " ps, rebuilt gate "
                << number(row.rebuiltDelay / pico, "%.3f") << " / " << number(row.rebuiltSlew / pico, "%.3f")
                << " ps, error " << number(100 * row.delayError(), "%.4f") << "% / "
                << number(100 * row.slewError(), "%.4f") << "%\n";
      return row;
    };

    // the grid points of every held state, gated
    std::vector<stagebench::ReplayRow> rows;
    for (const auto& arc : file.arcs)
      for (auto [i, j] : points)
        rows.push_back(replay(arc, i, j, arc.slews.at(i), arc.loads.at(j), characterizer.rawWaveform(arc, i, j),
                              "at_" + std::to_string(i) + "_" + std::to_string(j)));

    // the middle of a grid cell, where the crossing times are interpolated
    // within the held state, against that state's own run
    std::vector<stagebench::ReplayRow> between;
    for (const auto& arc : file.arcs)
      for (auto [i, j] : cells) {
        if (i + 1 >= arc.slews.size() || j + 1 >= arc.loads.size())
          throw std::invalid_argument("--between " + std::to_string(i) + "," + std::to_string(j) +
                                      " has no grid cell above it");
        double slew = std::sqrt(arc.slews[i] * arc.slews[i + 1]), load = std::sqrt(arc.loads[j] * arc.loads[j + 1]);
        between.push_back(replay(arc, i, j, slew, load, characterizer.rawWaveform(arc, slew, load, arc.sideState),
                                 "between_" + std::to_string(i) + "_" + std::to_string(j)));
      }

    auto report = [&](const std::string& name, const std::vector<stagebench::ReplayRow>& set) {
      auto worst = stagebench::worstReplay(set);
      const auto& row = set[worst.row];
      std::cout << name << " " << number(worst.error, "%.9g") << " (" << worst.figure << " of " << row.arc << " in "
                << row.sideState << " at " << row.slewIndex << "," << row.loadIndex << ")\n";
    };
    report("replay_error", rows);
    if (!between.empty())
      report("between_error", between);
    double cellWorst = 0;
    for (const auto& row : rows)
      cellWorst = std::max({cellWorst, stagebench::relativeError(row.rawDelay, row.cellDelay),
                            stagebench::relativeError(row.rawSlew, row.cellSlew)});
    std::cout << "raw_gate_against_cell " << number(cellWorst, "%.9g") << "\n";
    std::cout << "points " << rows.size() << " at the grid, " << between.size() << " between, limits "
              << number(limit, "%.4g") << " and " << number(betweenLimit, "%.4g") << "\n";
    // a row past its limit holds only when the pending list names it
    bool holds = true;
    auto judge = [&](const std::vector<stagebench::ReplayRow>& set, double setLimit, const std::string& kind) {
      auto verdict = stagebench::judgeBetween(set, setLimit, stagebench::listedBetween(pending, cell, corner, kind),
                                              cell, corner, kind);
      for (const auto& key : verdict.listed)
        std::cout << "listed miss " << key << "\n";
      for (const auto& key : verdict.unlisted)
        std::cout << "past " << number(100 * setLimit, "%.4g") << "% and not in " << pending << ": " << key << "\n";
      for (const auto& key : verdict.stale)
        std::cout << "listed in " << pending << " but within the limit or not run: " << key << "\n";
      holds = holds && verdict.holds();
    };
    judge(rows, limit, "point");
    if (!between.empty())
      judge(between, betweenLimit, "between");
    return holds ? 0 : 1;
  } catch (const std::exception& error) {
    std::cerr << "stage_replay: " << error.what() << "\n";
    return 1;
  }
}
