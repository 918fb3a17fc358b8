#include "characterise/record.h"
#include "common/error.h"
#include "common/text.h"

#include <cstdlib>
#include <filesystem>
#include <gtest/gtest.h>

namespace fs = std::filesystem;
using namespace unceff;

namespace {

class StageRecord : public ::testing::Test {
protected:
  fs::path folder;

  void SetUp() override {
    std::string pattern = (fs::temp_directory_path() / "unceff_record_XXXXXX").string();
    ASSERT_NE(mkdtemp(pattern.data()), nullptr) << "cannot make a temporary folder from " << pattern;
    folder = pattern;
  }

  void TearDown() override { fs::remove_all(folder); }

  std::string path() const { return (folder / "function.done.json").string(); }
};

} // namespace

TEST_F(StageRecord, MatchesItsOwnHash) {
  writeRecord(path(), "0123456789abcdef");
  EXPECT_TRUE(recordMatches(path(), "0123456789abcdef"));
}

TEST_F(StageRecord, OtherHashDoesNotMatch) {
  writeRecord(path(), "0123456789abcdef");
  EXPECT_FALSE(recordMatches(path(), "0123456789abcdee"));
  EXPECT_FALSE(recordMatches(path(), ""));
}

TEST_F(StageRecord, MissingRecordDoesNotMatch) { EXPECT_FALSE(recordMatches(path(), "0123456789abcdef")); }

TEST_F(StageRecord, GarbledRecordDoesNotMatch) {
  writeFileAtomic(path(), "{\"hash\": \"0123456789abcdef\"");
  EXPECT_FALSE(recordMatches(path(), "0123456789abcdef"));
}

TEST_F(StageRecord, RecordWithoutHashDoesNotMatch) {
  writeFileAtomic(path(), "{\"seconds\": 9.75}\n");
  EXPECT_FALSE(recordMatches(path(), "0123456789abcdef"));
}

TEST_F(StageRecord, HashOfAnotherTypeDoesNotMatch) {
  writeFileAtomic(path(), "{\"hash\": 81985529216486895}\n");
  EXPECT_FALSE(recordMatches(path(), "81985529216486895"));
}
