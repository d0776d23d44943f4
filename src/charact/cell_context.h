// What every check kind of one cell and corner reads, shared by the workers
#pragma once

#include <memory>
#include <string>
#include <vector>

#include "charact/cell_model.h"
#include "charact/stage_characterizer.h"
#include "liberty/header.h"
#include "liberty/liberty.h"
#include "spice/deck.h"
#include "spice/kit.h"
#include "stage/stage_model.h"

namespace ubtau::charact {

struct CharacterizeOptions {
  std::string cell;
  std::string corner;
  std::string projectRoot = ".";  // holds cells/ and decks/
  std::string runFolder;          // holds one folder a worker, w0, w1, ...
  std::string kitName = "ihp-sg13g2";
  std::string ngspice = "ngspice";  // the program each session starts
  double searchResolution = 0.5e-12;  // s, the widest final bracket of every constraint search
  int workers = 1;                  // ngspice sessions sharing the points
  StageGrid stageGrid;
};

// A Liberty value without its quotes
std::string unquote(std::string text);

// Pins and their levels as text, "D=1 RESET_B=0"
std::string pinLevels(const std::vector<std::string>& pins, const std::vector<bool>& values,
                      const std::string& separator = " ");

// The template, the kit's header, the output stages and the rules of the
// decks (ramps, windows, step ceilings, shared deck values) of one cell at
// one corner. It is read once and then only read, so every worker thread
// uses the same one.
class CellContext {
 public:
  explicit CellContext(const CharacterizeOptions& options);
  CellContext(const CellContext&) = delete;
  CellContext& operator=(const CellContext&) = delete;

  const CharacterizeOptions& options() const { return options_; }
  const std::string& cellName() const { return options_.cell; }
  const spice::Corner& corner() const { return corner_; }
  const spice::Kit& kit() const { return kit_; }
  const liberty::Group& templateLibrary() const { return templateLibrary_; }
  const liberty::Group& cellTemplate() const { return *cellTemplate_; }
  const FlipFlopModel& model() const { return *model_; }
  const liberty::Group& kitLibrary() const { return kitLibrary_; }
  const liberty::Header& header() const { return header_; }
  // in the order of model().outputs()
  const std::vector<stage::OutputStage>& stages() const { return stages_; }
  const stage::OutputStage& outputStage(const std::string& pin) const;

  // Deck rules, in s and F
  double ramp(double slew) const;
  double settle(double ramp, double load) const;
  double maxStep(double ramp) const;
  std::string number(double value) const;
  std::vector<double> axis(const std::string& templateName, const std::string& index) const;
  // The first load index, which every constraint and input-pin deck carries
  double smallestLoad() const;
  std::vector<std::string> outputNames() const;
  spice::DeckTemplate::Values deckValues() const;
  std::string instances() const;
  std::string held(const std::vector<std::string>& driven) const;
  // The clock and data levels of a side state, "CLK=1,D=0"
  std::string clockDataState(bool clock, const std::vector<bool>& data) const;

  // What a clock or asynchronous point's values depend on beside its slew and
  // load: the deck templates, the ngspice options and the window and step
  // rules, sampled. The grid study keys its point cache on it.
  std::string pointRules() const;

  // The template's groups that the measured tables go into
  liberty::Group& timingGroup(liberty::Group& cell, const std::string& pin, const std::string& related,
                              const std::string& type) const;
  liberty::Group& powerGroup(liberty::Group& cell, const std::string& pin, const std::string& related) const;
  void addTable(liberty::Group& group, const std::string& type, const std::string& templateName,
                const std::vector<double>& index1, const std::vector<double>& index2,
                const std::vector<double>& valuesSi, double unit) const;

 private:
  CharacterizeOptions options_;
  spice::Corner corner_;
  spice::Kit kit_;
  liberty::Group templateLibrary_;
  const liberty::Group* cellTemplate_ = nullptr;
  std::unique_ptr<FlipFlopModel> model_;
  liberty::Group kitLibrary_;
  liberty::Header header_;
  std::vector<std::string> ports_;
  std::vector<stage::OutputStage> stages_;
};

}  // namespace ubtau::charact
