// Characterisation of one sequential cell at one corner
#pragma once

#include <functional>
#include <iosfwd>
#include <map>
#include <memory>
#include <string>
#include <vector>

#include "charact/cell_model.h"
#include "spice/deck.h"
#include "charact/held_states.h"
#include "spice/kit.h"
#include "spice/ngspice.h"
#include "liberty/header.h"
#include "liberty/liberty.h"
#include "liberty/table.h"
#include "stage/stage_model.h"

namespace ubtau::charact {

struct CharacterizeOptions {
  std::string cell;
  std::string corner;
  std::string projectRoot = ".";  // holds cells/ and decks/
  std::string runFolder;          // the session's own folder
  std::string kitName = "ihp-sg13g2";
  int searchSteps = 10;           // bisection steps of every constraint
};

// One transient of a clock or asynchronous point: its delays, slews and
// energies keyed "cell_rise:Q" and so on, and the internal node's crossing
// times of each output keyed by the output's edge ("rise:Q").
struct PointRun {
  std::map<std::string, double> values;
  std::map<std::string, stage::WaveformPoint> waveforms;
};

// Keeps the slowest value of each key over the side states. A waveform
// comes with its output's delay: it is replaced exactly when the run's delay
// for that edge ("cell_rise:Q") is the one kept.
void keepSlowest(PointRun& kept, const PointRun& run);

// Every side state's runs of one output edge over an arc's grid: the delay
// and slew of each state at each point, and its waveforms beside them. The
// states are in the order of the runs, the template's fixed order.
struct EdgeRuns {
  std::vector<StateTiming> timings;
  std::vector<std::vector<stage::WaveformPoint>> waveforms;
};

// Adds the runs of grid point `point` (0, 1, ... in row-major order) to the
// output edges they measured, keyed "rise:Q". A point must have the states of
// the first, each once.
void collectRuns(std::map<std::string, EdgeRuns>& edges, const std::vector<PointRun>& runs, size_t point);

// The written library: the kit's header as shipped (units, thresholds,
// operating conditions), our index templates and the measured cell.
liberty::Group libraryFor(const liberty::Group& kitLibrary, const liberty::Group& templateLibrary, liberty::Group cell);

// Runs the cell's decks at every point of its template in one ngspice
// session and builds the Liberty library. Any failed run or measure throws
// SimulationError naming the deck and point, and nothing is returned.
class Characterizer {
 public:
  Characterizer(const CharacterizeOptions& options, std::ostream& progress);
  ~Characterizer();

  liberty::Group run();

  // One clock-to-output point: delays and slews of every output at both
  // edges, keyed "cell_rise:Q" and so on, in seconds. The grid study uses it.
  // Each needs its deck loaded first.
  void loadClockToOutput();
  void loadAsyncToOutput(const AsyncPin& pin);
  std::map<std::string, double> clockToOutputPoint(double slew, double load);
  std::map<std::string, double> asyncToOutputPoint(const AsyncPin& pin, double slew, double load);

  // What a clock or asynchronous point's values depend on beside its slew and
  // load: the deck templates, the ngspice options and the window and step
  // rules, sampled. The grid study keys its point cache on it.
  std::string pointRules() const;

  // The internal node of an arc's output at one grid point, from the same
  // deck as the tables in the grid's held side state, or at any slew and
  // load in a side state given: its samples in s from the input's threshold
  // crossing and V, over the edge's window, with the cell's own delay and
  // slew of that run.
  struct RawWaveform {
    std::vector<std::pair<double, double>> samples;
    double windowStart = 0;  // s from the input's threshold crossing
    double delay = 0;
    double slew = 0;
  };
  RawWaveform rawWaveform(const stage::ArcWaveforms& arc, size_t slewIndex, size_t loadIndex);
  RawWaveform rawWaveform(const stage::ArcWaveforms& arc, double slew, double load, const std::string& sideState);
  const stage::OutputStage& outputStage(const std::string& pin) const;

  // The output stages and internal waveforms measured by run()
  const stage::StageFile& stageFile() const { return stageFile_; }

  const FlipFlopModel& model() const { return *model_; }
  const liberty::Header& header() const { return header_; }
  const liberty::Group& cellTemplate() const { return *cellTemplate_; }
  const liberty::Group& templateLibrary() const { return templateLibrary_; }
  int transients() const { return session_ ? session_->transients() : 0; }

 private:
  void prepare();
  double ramp(double slew) const;
  double settle(double ramp, double load) const;
  double maxStep(double ramp) const;
  std::string number(double value) const;

  void load(const std::string& deck, const spice::DeckTemplate::Values& values, const spice::DeckTemplate::Repeats& repeats);
  // A follow-up gives commands run on the same transient before it is
  // destroyed, and the measures they must print.
  using FollowUp =
      std::function<std::pair<std::vector<std::string>, std::vector<std::string>>(const spice::Measurements& measured)>;
  spice::Measurements simulate(const std::map<std::string, double>& parameters, const std::vector<std::string>& required,
                        const std::vector<std::string>& optional, const std::string& where,
                        const FollowUp& followUp = nullptr);
  spice::DeckTemplate::Values deckValues() const;
  std::string instances() const;
  std::string held(const std::vector<std::string>& driven) const;
  std::vector<std::string> outputNames() const;
  std::vector<double> axis(const std::string& templateName, const std::string& index) const;

  // One measured edge of a run, for the probes of the internal nodes
  struct EdgeProbe {
    std::string edge;   // a, b
    std::string input;  // the pin that switches
    bool rising = true;
    double start = 0;     // s, the input's ramp begins
    double crossing = 0;  // s after start, the input's threshold crossing
    double window = 0;    // s after start, the end of the edge's settle
    bool state = false;   // the flip-flop's after the edge
    std::string sideState;
  };
  std::string clockSideState(const std::vector<bool>& before, const std::vector<bool>& at) const;
  std::string stageProbes(const std::vector<std::pair<std::string, std::string>>& edges) const;
  std::vector<std::string> probeCommands(const spice::Measurements& values, const EdgeProbe& probe,
                                         const std::string& where) const;
  std::map<std::string, stage::WaveformPoint> probedWaveforms(const spice::Measurements& values, const EdgeProbe& probe,
                                                              const std::string& where) const;

  PointRun clockToOutputRun(double slew, double load, const std::vector<bool>& prep, const std::vector<bool>& first,
                            const std::vector<bool>& second, const std::string& where);
  PointRun asyncToOutputRun(const AsyncPin& pin, double slew, double load, bool clockSide,
                            const std::vector<bool>& side, const std::string& where);
  // Each side state's run at one point, in the template's fixed order
  std::vector<PointRun> clockToOutputRuns(double slew, double load);
  std::vector<PointRun> asyncToOutputRuns(const AsyncPin& pin, double slew, double load);
  PointRun clockToOutputKept(double slew, double load);
  PointRun asyncToOutputKept(const AsyncPin& pin, double slew, double load);

  void characterizeStages();
  void addWaveforms(const std::string& related, const std::string& pin, const std::string& timingType,
                    const std::string& edge, const std::vector<double>& slews, const std::vector<double>& loads,
                    const EdgeRuns& runs);

  void characterizeClockArcs(liberty::Group& cell);
  void characterizeAsyncArcs(liberty::Group& cell);
  void characterizeDataConstraints(liberty::Group& cell);
  void characterizeAsyncConstraints(liberty::Group& cell);
  void characterizePulseWidths(liberty::Group& cell);
  void characterizeInputPins(liberty::Group& cell);
  void characterizeLeakage(liberty::Group& cell);

  double dataConstraint(const std::string& pin, bool hold, bool risingData, double dataSlew, double clockSlew);
  double asyncConstraint(const AsyncPin& pin, bool removal, double asyncSlew, double clockSlew);
  double clockPulse(bool high, double slew);
  double asyncPulse(const AsyncPin& pin, double slew);

  liberty::Group& timingGroup(liberty::Group& cell, const std::string& pin, const std::string& related,
                              const std::string& type);
  liberty::Group& powerGroup(liberty::Group& cell, const std::string& pin, const std::string& related);
  void addTable(liberty::Group& group, const std::string& type, const std::string& templateName,
                const std::vector<double>& index1, const std::vector<double>& index2,
                const std::vector<double>& valuesSi, double unit);

  CharacterizeOptions options_;
  std::ostream& progress_;
  spice::Corner corner_;
  spice::Kit kit_;
  liberty::Group templateLibrary_;
  const liberty::Group* cellTemplate_ = nullptr;
  std::unique_ptr<FlipFlopModel> model_;
  liberty::Group kitLibrary_;
  liberty::Header header_;
  std::vector<std::string> ports_;
  std::unique_ptr<spice::NgspiceSession> session_;
  std::string currentDeck_;
  std::vector<stage::OutputStage> stages_;  // in the order of model_->outputs()
  std::string dump_;                        // vectors written after each run, when set
  stage::StageFile stageFile_;
};

}  // namespace ubtau::charact
