// ---------------------------------------------------------------------------
// expect_failure.h     a call that must throw with given text
// ---------------------------------------------------------------------------

#pragma once

#include <functional>
#include <stdexcept>
#include <string>
#include <vector>

#include <gtest/gtest.h>

namespace degray::test {

// Runs BODY and checks that it throws std::runtime_error holding every part.
inline void expectFailure(const std::function<void()>& body,
                          const std::vector<std::string>& parts) {
  try {
    body();
  } catch (const std::runtime_error& error) {
    const std::string message = error.what();
    for (const std::string& part : parts)
      EXPECT_NE(message.find(part), std::string::npos) << "'" << part << "' not in: " << message;
    return;
  }
  ADD_FAILURE() << "no exception";
}

}  // namespace degray::test
