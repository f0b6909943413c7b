// Every result file NOTCH writes (cache entries, decks, tables, reports)
// goes through here: written to a temporary name unique to this process and
// thread, then renamed, so a reader never sees half a file and an
// interrupted run leaves nothing it would mistake for a result.
#pragma once

#include <string>

namespace notch::report {

void writeFileAtomic(const std::string &path, const std::string &text);

} // namespace notch::report
