#pragma once

#include <map>
#include <string>
#include <vector>

namespace unceff {

// Deck templates hold placeholders {name}, where name matches [a-z_][a-z0-9_]*. Any other brace is left as it
// is, so {vdd*0.5} passes through untouched, but a SPICE expression that is a bare lower-case name, such as
// {vdd}, would be taken for a placeholder. Templates therefore write expressions as .param values and never
// brace a lone parameter name.

// Replaces each {name} by values[name] in one pass, so a value is never scanned for placeholders. A placeholder
// with no value, or a value that no placeholder uses, is an Error that names it and what.
std::string fillTemplate(const std::string &text, const std::map<std::string, std::string> &values,
                         const std::string &what);

// One string per line for Session::load, blank lines and comments included. A trailing \r is removed, and the
// newline that ends the text does not start another line.
std::vector<std::string> deckLines(const std::string &text);

// The text of root/spice/NAME.sp; a missing file is an Error.
std::string readTemplate(const std::string &root, const std::string &name);

} // namespace unceff
