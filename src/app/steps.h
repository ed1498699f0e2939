// ---------------------------------------------------------------------------
// steps.h     the step study verb and its report
// ---------------------------------------------------------------------------

#pragma once

#include <string>
#include <vector>

#include "arcs/characterise.h"

namespace degray::app {

// The trials of the study: the reference, the reference at a tenfold tighter reltol, the rule of
// run cells-12, rules of a twentieth of the output slew under ceilings of 10 down to 0.5 ps, and
// rules of a fortieth and an eightieth of it under 10 ps and a fortieth under 2 ps.
std::vector<arcs::StudyTrial> studyTrials();

// Name of the trial that every other is judged against.
extern const char* const reference_trial;

// One trial's figure against the reference at the same point.
struct StudyError {
  bool measured = false;
  arcs::StepChange change;              // delay and slew apart, with their limits
};

// Errors of every figure of REPORT against its point's reference, in the order of the figures.
// Throws naming the point when the reference is missing or failed there.
std::vector<StudyError> studyErrors(const arcs::StudyReport& report, double floor,
                                    double fraction);

// A subject given as NAME:INPUT:OUTPUT:EDGE, with :enable after it for a three-state enable.
// Throws on a garbled text.
struct StudySubject {
  std::string name;
  arcs::StudyArc arc;
};
StudySubject parseStudySubject(const std::string& text);

// Writes steps.md and steps.csv into FOLDER.
void writeStudyReport(const std::vector<arcs::StudyReport>& reports,
                      const std::vector<arcs::StudyTrial>& trials, const std::string& run,
                      double floor, double fraction, const std::string& folder);

// degray steps --subject NAME:INPUT:OUTPUT:EDGE... [--block DIR...] -j N --build DIR. Returns
// 1 when a subject or a reference run fails.
int steps(int argc, char** argv);

}  // namespace degray::app
