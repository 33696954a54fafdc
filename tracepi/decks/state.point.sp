{side}
op
print all
echo "point = {k}"
destroy all
