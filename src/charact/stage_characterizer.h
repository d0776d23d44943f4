// DC current and capacitances of an output stage from ngspice runs of its two devices
#pragma once

#include <iosfwd>
#include <string>
#include <vector>

#include "spice/kit.h"
#include "spice/ngspice.h"
#include "stage/stage_model.h"

namespace ubtau::charact {

struct StageGrid {
  double margin = 0.15;         // V beyond each rail, where a light pin overshoots
  int firstPoints = 16;         // per axis; the capacitance grid stays at this
  int refinements = 3;          // halvings of the current grid at most
  double gridLimit = 0.005;     // centre error, share of the largest current
  double constantSpread = 0.05;  // a capacitance within this over the swing is kept as one value
};

// The stage's two device lines on nodes pin, gate, vdd_stage and ground
std::string stageDevices(const stage::OutputStage& stage);

// The current grid at `points` per axis from margin below ground to margin above vdd
std::vector<double> stageAxis(double vdd, double margin, int points);

// Worst bilinear error at the centres of a grid's cells, as a share of the
// table's largest current. centres holds the direct values at the centres,
// row-major, one row and column fewer than the table.
double centreError(const stage::VoltageTable& table, const std::vector<double>& centres);

// A capacitance table kept as one value (the mean over the swing) when it
// varies by at most `spread` of that mean between the rails, else whole
struct CapacitanceFit {
  stage::VoltageTable table;
  double spread = 0;  // (max - min) / mean between the rails
};
CapacitanceFit keepCapacitance(stage::VoltageTable table, double vdd, double spread);

class StageCharacterizer {
 public:
  StageCharacterizer(spice::NgspiceSession& session, const spice::Kit& kit, const spice::Corner& corner, std::string projectRoot,
                     std::ostream& progress, StageGrid grid = {});

  stage::StageModel characterize(const stage::OutputStage& stage);

 private:
  void load(const std::string& deck, const stage::OutputStage& stage, std::map<std::string, std::string> values);
  void unload();
  std::string send(const std::vector<std::string>& commands, const std::string& place);
  std::vector<double> sweep(const std::vector<double>& gates, const std::vector<double>& pins, const std::string& where);
  stage::VoltageTable capacitance(const stage::OutputStage& stage, bool drivePin, const std::vector<double>& axis);
  std::string number(double value) const;

  spice::NgspiceSession& session_;
  spice::Kit kit_;
  spice::Corner corner_;
  std::string projectRoot_;
  std::ostream& progress_;
  StageGrid grid_;
  std::string deckPath_;
};

}  // namespace ubtau::charact
