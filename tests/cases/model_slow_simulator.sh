#!/bin/sh
# Stand-in for the simulator in the model tests: it only waits, so that
# a test can stop it
exec sleep 60
