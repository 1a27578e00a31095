# sources the test file named by ARLO_TEST inside Magic and exits with its status

if {[catch {source $env(ARLO_TEST)} message]} {
    puts "Test file error: $message"
    exit 1
}
exit 0
