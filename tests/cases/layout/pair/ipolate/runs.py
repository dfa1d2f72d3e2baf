import ipolate.publish
