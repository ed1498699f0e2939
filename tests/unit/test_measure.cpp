// ---------------------------------------------------------------------------
// test_measure.cpp     crossings, delay, slew and charge on hand vectors
// ---------------------------------------------------------------------------

#include "spice/measure.h"

#include <gtest/gtest.h>

using namespace degray::spice;

namespace {

constexpr double kSupply = 1.8;
constexpr double kPico   = 1e-12;
constexpr double kNano   = 1e-9;

// Straight 0 to 1.8 V ramp from START to START + FULL, flat on either side.
Wave ramp(double start, double full, double end) {
  return {{0, start, start + full, end}, {0, 0, kSupply, kSupply}};
}

Wave mirrored(const Wave& wave) {
  Wave result = wave;
  for (double& value : result.value) value = kSupply - value;
  return result;
}

}  // namespace

// ---------------------------------------------------------------------------
// Crossings
// ---------------------------------------------------------------------------

TEST(Measure, CrossingIsInterpolatedBetweenPoints) {
  const Wave coarse{{0, 300 * kPico, 700 * kPico, 1000 * kPico}, {0, 0.54, 1.26, kSupply}};

  EXPECT_NEAR(lastCrossing(coarse, 0.9, Edge::Rise), 500 * kPico, 1e-21);
}

TEST(Measure, GlitchGivesLastCrossing) {
  const Wave glitch{{0, 100 * kPico, 200 * kPico, 300 * kPico, 400 * kPico, 500 * kPico},
                    {0, 1.2, 0.3, 0.3, kSupply, kSupply}};
  const double fall  = 100 * kPico + 0.3 / 0.9 * 100 * kPico;
  const double last  = 300 * kPico + 0.6 / 1.5 * 100 * kPico;

  EXPECT_NEAR(lastCrossing(glitch, 0.9, Edge::Rise), last, 1e-21);
  EXPECT_NEAR(lastCrossing(glitch, 0.9, Edge::Fall), fall, 1e-21);
}

TEST(Measure, MissingCrossingFails) {
  const Wave flat{{0, 1 * kNano}, {0, 0}};
  const Wave falling = mirrored(ramp(100 * kPico, 100 * kPico, 1 * kNano));

  EXPECT_THROW(lastCrossing(flat, 0.9, Edge::Rise), MeasureError);
  EXPECT_THROW(lastCrossing(falling, 0.9, Edge::Rise), MeasureError);

  try {
    lastCrossing(falling, 0.9, Edge::Rise);
    ADD_FAILURE() << "a falling wave gave a rise crossing";
  } catch (const MeasureError& error) {
    EXPECT_NE(std::string(error.what()).find("no rise crossing"), std::string::npos);
  }
}

// ---------------------------------------------------------------------------
// Delay and slew
// ---------------------------------------------------------------------------

TEST(Measure, SlewOfRampWithDerate) {
  const Wave rising = ramp(100 * kPico, 100 * kPico, 400 * kPico);

  EXPECT_NEAR(slew(rising, Edge::Rise, 0.2, 0.8, 0, kSupply, 1.0), 60 * kPico, 1e-21);
  EXPECT_NEAR(slew(rising, Edge::Rise, 0.2, 0.8, 0, kSupply, 0.6), 100 * kPico, 1e-21);
}

TEST(Measure, FallingOutputMatchesMirroredRise) {
  const Wave input   = ramp(100 * kPico, 100 * kPico, 600 * kPico);
  const Wave rising{{0, 300 * kPico, 320 * kPico, 380 * kPico, 400 * kPico, 600 * kPico},
                    {0, 0, 0.2, 1.6, kSupply, kSupply}};
  const Wave falling = mirrored(rising);

  const double rise_slew = slew(rising, Edge::Rise, 0.2, 0.8, 0, kSupply, 1.0);
  const double fall_slew = slew(falling, Edge::Fall, 0.2, 0.8, 0, kSupply, 1.0);
  EXPECT_NEAR(rise_slew, (1.08 / 1.4) * 60 * kPico, 1e-21);
  EXPECT_NEAR(fall_slew, rise_slew, 1e-21);

  const double fall_delay = delay(input, Edge::Rise, 0.5, falling, Edge::Fall, 0.5, 0, kSupply);
  EXPECT_GT(fall_delay, 0);
  EXPECT_NEAR(fall_delay, 350 * kPico - 150 * kPico, 1e-21);
  EXPECT_THROW(slew(falling, Edge::Rise, 0.2, 0.8, 0, kSupply, 1.0), MeasureError);
}

TEST(Measure, DelayFromInputRiseToOutputFall) {
  const Wave input{{0, 50 * kPico, 150 * kPico, 400 * kPico}, {0, 0, kSupply, kSupply}};
  const Wave output{{0, 100 * kPico, 180 * kPico, 260 * kPico, 400 * kPico},
                    {kSupply, kSupply, 1.2, 0.4, 0}};

  // 0.9 V at 100 ps in and at 180 + 0.3 / 0.8 x 80 = 210 ps out
  EXPECT_NEAR(delay(input, Edge::Rise, 0.5, output, Edge::Fall, 0.5, 0, kSupply), 110 * kPico,
              1e-21);

  // a 20 % fall threshold is 0.36 V, crossed at 260 + 0.04 / 0.4 x 140 = 274 ps
  EXPECT_NEAR(delay(input, Edge::Rise, 0.5, output, Edge::Fall, 0.2, 0, kSupply), 174 * kPico,
              1e-21);
  EXPECT_THROW(delay(input, Edge::Fall, 0.5, output, Edge::Fall, 0.5, 0, kSupply),
               MeasureError);
}

// ---------------------------------------------------------------------------
// Settling
// ---------------------------------------------------------------------------

TEST(Measure, SettlingJustPastShareFails) {
  const Wave two_percent{{0, 1 * kNano}, {0, kSupply - 0.02 * kSupply}};
  const Wave half_percent{{0, 1 * kNano}, {0, kSupply - 0.005 * kSupply}};

  EXPECT_THROW(requireSettled(two_percent, kSupply, kSupply, 0.01, "X"), MeasureError);
  EXPECT_NO_THROW(requireSettled(half_percent, kSupply, kSupply, 0.01, "X"));

  try {
    requireSettled(two_percent, kSupply, kSupply, 0.01, "core/X");
    ADD_FAILURE() << "an unsettled output passed";
  } catch (const MeasureError& error) {
    EXPECT_NE(std::string(error.what()).find("core/X"), std::string::npos);
  }
}

// An enable's output must sit at its rail on either side: 1.8 mV is 0.1 % of the swing.
TEST(Measure, AtRailJustPastShareFailsOnEitherSide) {
  const Wave below{{0, 1 * kPico}, {-0.0017, -0.0019}};
  const Wave above{{0, 1 * kPico}, {kSupply + 0.0017, kSupply + 0.0019}};
  EXPECT_NEAR(requireAtRail(below, 0, 0, 0, kSupply, 0.001, "Z"), -0.0017, 1e-12);
  EXPECT_THROW(requireAtRail(below, 1 * kPico, 0, 0, kSupply, 0.001, "Z"), MeasureError);
  EXPECT_NO_THROW(requireAtRail(above, 0, kSupply, 0, kSupply, 0.001, "Z"));
  EXPECT_THROW(requireAtRail(above, 1 * kPico, kSupply, 0, kSupply, 0.001, "Z"), MeasureError);

  // inside the swing, the same distances
  const Wave inside{{0, 1 * kPico}, {0.0017, 0.0019}};
  EXPECT_NO_THROW(requireAtRail(inside, 0, 0, 0, kSupply, 0.001, "Z"));
  try {
    requireAtRail(inside, 1 * kPico, 0, 0, kSupply, 0.001, "core/Z");
    ADD_FAILURE() << "an output off its rail passed";
  } catch (const MeasureError& error) {
    EXPECT_NE(std::string(error.what()).find("core/Z"), std::string::npos);
  }
  EXPECT_THROW(requireAtRail(inside, 2 * kPico, 0, 0, kSupply, 0.001, "Z"), MeasureError);
}

TEST(Measure, HoldJustPastShareFails) {
  // 0 V until 100 ps, then up by 1.8 V over 1 ns: 9 % at 190 ps, 11 % at 210 ps
  const Wave rising{{0, 100 * kPico, 1100 * kPico}, {0, 0, kSupply}};

  EXPECT_NEAR(valueAt(rising, 190 * kPico), 0.09 * kSupply, 1e-12);
  EXPECT_NO_THROW(requireHeld(rising, 190 * kPico, 0, 0, kSupply, 0.1, "Z"));
  EXPECT_THROW(requireHeld(rising, 210 * kPico, 0, 0, kSupply, 0.1, "Z"), MeasureError);
  EXPECT_NEAR(requireHeld(rising, 1100 * kPico, kSupply, 0, kSupply, 0.1, "Z"), kSupply, 1e-12);

  // the high rail, 9 % and 11 % inside it
  EXPECT_NO_THROW(requireHeld(rising, 1010 * kPico, kSupply, 0, kSupply, 0.1, "Z"));
  EXPECT_THROW(requireHeld(rising, 990 * kPico, kSupply, 0, kSupply, 0.1, "Z"), MeasureError);
}

TEST(Measure, HoldBeyondItsRailPasses) {
  const Wave kicked{{0, 1 * kNano}, {-0.26, -0.26}};
  const Wave over{{0, 1 * kNano}, {kSupply + 0.5, kSupply + 0.5}};
  EXPECT_NO_THROW(requireHeld(kicked, 0.5 * kNano, 0, 0, kSupply, 0.1, "Z"));
  EXPECT_NO_THROW(requireHeld(over, 0.5 * kNano, kSupply, 0, kSupply, 0.1, "Z"));
  EXPECT_THROW(requireHeld(over, 0.5 * kNano, 0, 0, kSupply, 0.1, "Z"), MeasureError);
}

TEST(Measure, ReleaseMovesFromTheHeldLevel) {
  // input rises through 0.9 V at 50 ps; output held at 0.36 V, then up 1.8 V a ns from 100 ps
  const Wave input{{0, 40 * kPico, 60 * kPico, 1 * kNano}, {0, 0, kSupply, kSupply}};
  const Wave output{{0, 100 * kPico, 1100 * kPico}, {0.36, 0.36, 0.36 + kSupply}};

  // 10 % of the swing is 0.18 V, reached 100 ps after 100 ps
  EXPECT_NEAR(releaseDelay(input, Edge::Rise, 0.5, output, Edge::Rise, 0.1, 20 * kPico, 0,
                           kSupply),
              150 * kPico, 1e-18);
  EXPECT_THROW(releaseDelay(input, Edge::Rise, 0.5, output, Edge::Fall, 0.1, 20 * kPico, 0,
                            kSupply),
               MeasureError);
}

TEST(Measure, HoldOutsideTheWaveFails) {
  const Wave flat{{0, 1 * kNano}, {0, 0}};
  EXPECT_THROW(valueAt(flat, 2 * kNano), MeasureError);
  EXPECT_THROW(valueAt(flat, -1 * kPico), MeasureError);
  EXPECT_THROW(valueAt(Wave{{0}, {0}}, 0), MeasureError);
}

// ---------------------------------------------------------------------------
// Charge
// ---------------------------------------------------------------------------

TEST(Measure, ChargeOfConstantCurrent) {
  const Wave current{{0, 4 * kNano, 10 * kNano}, {1e-6, 1e-6, 1e-6}};

  EXPECT_NEAR(charge(current, 0, 10 * kNano), 10e-15, 1e-27);
}

TEST(Measure, ChargeOfRampWithInterpolatedEnds) {
  // 1 uA per ns, sampled every 2 ns; from 1 ns to 7 ns the integral is (49 - 1) / 2 fC
  Wave current;
  for (int k = 0; k <= 5; ++k) {
    current.time.push_back(2 * k * kNano);
    current.value.push_back(2 * k * 1e-6);
  }

  EXPECT_NEAR(charge(current, 1 * kNano, 7 * kNano), 24e-15, 1e-27);
  EXPECT_THROW(charge(current, 7 * kNano, 1 * kNano), MeasureError);
  EXPECT_THROW(charge(current, -1 * kNano, 7 * kNano), MeasureError);
  EXPECT_THROW(charge(current, 1 * kNano, 11 * kNano), MeasureError);
}

// ---------------------------------------------------------------------------
// Garbled vectors
// ---------------------------------------------------------------------------

TEST(Measure, GarbledVectorsFail) {
  const Wave unequal{{0, 1 * kNano, 2 * kNano}, {0, kSupply}};
  const Wave single{{0}, {0}};
  const Wave backwards{{0, 2 * kNano, 1 * kNano}, {0, kSupply, kSupply}};

  EXPECT_THROW(lastCrossing(unequal, 0.9, Edge::Rise), MeasureError);
  EXPECT_THROW(lastCrossing(single, 0.9, Edge::Rise), MeasureError);
  EXPECT_THROW(lastCrossing(backwards, 0.9, Edge::Rise), MeasureError);
  EXPECT_THROW(charge(unequal, 0, 1 * kNano), MeasureError);
}
