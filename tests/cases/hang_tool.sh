#!/bin/sh
# A stand-in tool that hangs: it starts a child that sleeps, writes both ids to $HANG_TOOL_PIDS, and sleeps.
sleep 300 &
echo "$$ $!" > "$HANG_TOOL_PIDS"
sleep 300
