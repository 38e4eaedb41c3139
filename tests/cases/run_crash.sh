# sends SIGSEGV to the ngspice process that runs this script
pid=$$
while [ "$pid" -gt 1 ]; do
  pid=$(ps -o ppid= -p "$pid" | tr -d ' ')
  if [ "$(ps -o comm= -p "$pid")" = ngspice ]; then
    kill -SEGV "$pid"
    exit 0
  fi
done
exit 1
