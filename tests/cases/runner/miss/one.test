package require tcltest
namespace import tcltest::*
test sum-1 {two and two} {expr {2 + 2}} 4
test sum-2 {two and three} {expr {2 + 3}} 6
cleanupTests
